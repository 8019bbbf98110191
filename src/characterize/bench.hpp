#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "spice/session.hpp"

namespace fl::charz {

// Times one worker on a fixed sample of each cell's runs (delay points of its first arc and one
// bisection of each constraint and pulse arc) in three ways, without the result cache: `alter`
// on the loaded circuit (what char does), the same with a `reset` before every point (the cost
// of moving points with alterparam), and a new ngSpice_Circ per point. It prints seconds per run
// of each beside the run counts by kind of the characterisation report `char_report`.
int run_bench(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
              const std::vector<std::string>& cells, spice::WorkerOptions workers,
              const std::filesystem::path& char_report, const std::filesystem::path& report);

// For every constraint case and the first case of each pulse of each cell, at the second index
// slew on both pins: one search, then trials from 3 ps below to 3 ps above the value found in
// steps of 0.5 ps, whose margins it prints. No result cache.
int run_margins(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
                const std::vector<std::string>& cells, spice::WorkerOptions workers, const std::filesystem::path& report);

}  // namespace fl::charz
