#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "spice/session.hpp"

namespace fl::charz {

// Times one worker on a fixed sample of each cell's runs (delay points of its first arc and one
// bisection of each constraint and pulse arc), once with alterparam on a loaded circuit and once
// with a fresh ngSpice_Circ per point, without the result cache, and prints seconds per run of
// each mode beside the run counts by kind of the characterisation report `char_report`.
int run_bench(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
              const std::vector<std::string>& cells, spice::WorkerOptions workers,
              const std::filesystem::path& char_report, const std::filesystem::path& report);

}  // namespace fl::charz
