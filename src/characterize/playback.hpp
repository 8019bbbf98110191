#pragma once

#include <cmath>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "characterize/arcs.hpp"
#include "characterize/grid.hpp"
#include "characterize/header.hpp"
#include "characterize/library.hpp"
#include "kit/kit.hpp"
#include "liberty/ecsm.hpp"

namespace fl::charz {

// CELL:PIN->PIN
struct ArcName {
  std::string cell, related, output;
  std::string text() const;
};
ArcName parse_arc(const std::string& text);

// Corner points of a PWL source that replays `wave` (volts, and seconds from the input's 50 %
// crossing) with that crossing moved to t0. The source holds the old rail from 0, and the 2 %
// and 98 % ends are joined to the rails by straight lines on the slope of their end intervals,
// after which it holds the new rail. Times that do not increase, or a first corner at or before
// 0, throw.
std::vector<std::pair<double, double>> replay_points(const liberty::EcsmWaveform& wave, double t0, double vdd);

// the receiver's output in one run, from the cell input's 50 % crossing (s)
struct ReceiverEdge {
  double delay = NAN, slew = NAN;
};

// the real cell in one side state, with the other outputs at one load, at one point
struct SideRun {
  std::string state;
  double other_load = NAN;        // F, on the outputs other than the arc's own
  double output_delay = NAN;      // the cell output's 50 % time
  ReceiverEdge receiver;
};

// the runs with the latest receiver output and with the slowest receiver edge, which a table
// without `when` bounds together (the slowest delay and the largest transition over its
// side conditions)
struct Bounds {
  std::size_t delay = 0, slew = 0;
};
Bounds bounding(const std::vector<SideRun>& runs);

struct PlaybackRow {
  std::string table;
  double slew = 0;                // s, the cell input's 20-80 % time
  double load = 0;                // F, the capacitor beside the receiver
  double ecsm_load = 0;           // F, where the waveform was interpolated: load plus the receiver
  double replay_charge_capacitance = NAN;   // F, this replay's receiver charge over VDD
  ReceiverEdge replay, real;
  std::vector<SideRun> states;
  Bounds compared;                // the runs in `states` that `real` comes from
  double delay_allowed() const;
  double slew_allowed() const;
  bool pass() const;
};

// one rise_transition or fall_transition table of the arc, with the arc case behind it
struct PlaybackTable {
  std::string label;              // rising_edge rise
  liberty::EcsmSet set;           // library units
  DelayArc arc;
  DelayCase delay_case;           // its states cut to the table's `when`, if any
  OtherLoads other;               // the other outputs' loads the table is bounded over
};

class Playback {
 public:
  // Reads the arc's tables from CELL.lib among `libraries`; a missing library, cell, pin,
  // timing group or ECSM group throws. `netlist_dir` replaces the cell's netlist by
  // DIR/CELL.sp; the receiver is always the kit's own inverter.
  Playback(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner, const std::string& arc,
           const std::vector<std::filesystem::path>& libraries, const std::filesystem::path& netlist_dir = {});

  const std::vector<PlaybackTable>& tables() const { return tables_; }
  const std::filesystem::path& library() const { return library_file_; }
  const std::filesystem::path& folder() const { return folder_; }

  // offgrid_points of the table's own axes and one more in the first interval of both (s, F)
  std::vector<GridPoint> points(const PlaybackTable& table) const;

  // C_rx: the charge into the receiver's input over the swing divided by VDD, from replays of
  // each table's first point, measured on the first call
  double receiver_capacitance();

  struct Plan {
    const PlaybackTable* table = nullptr;
    std::vector<GridPoint> points;
  };
  // replays and real runs of every plan, two ngspice processes at a time; rows in plan order
  std::vector<PlaybackRow> play(const std::vector<Plan>& plans);

 private:
  struct Replay {
    liberty::EcsmWaveform wave;     // volts and seconds
    int output_to = 1;
  };
  std::string replay_deck(const std::string& purpose, const std::vector<Replay>& replays,
                          std::vector<double>& t0s, double& tstop) const;
  std::string real_deck(const PlaybackTable& table, const State& state, double other_load,
                        const std::vector<GridPoint>& points, std::vector<double>& t_inputs) const;
  liberty::EcsmWaveform waveform(const PlaybackTable& table, double slew, double load) const;
  std::vector<std::string> run(const std::vector<std::pair<std::string, std::string>>& decks) const;

  const kit::Kit& kit_;
  const kit::Corner& corner_;
  ArcName name_;
  KitHeader header_;
  std::filesystem::path library_file_;
  std::filesystem::path folder_;
  CellModel cell_;
  kit::Subcircuit subckt_;
  kit::Subcircuit receiver_;
  std::vector<PlaybackTable> tables_;
  double receiver_capacitance_ = NAN;
};

// Replays the arc's ECSM waveforms at off-grid points into the kit's sg13g2_inv_1 with 10 fF and
// compares the inverter's output delay and slew with the real cell driving the same receiver,
// within 5 % or 2 ps. Prints the table and the verdict, writes the JSON report; 0 on a pass,
// else 1. Bad input and failed runs throw.
int run_playback(const std::filesystem::path& root, const kit::Kit& kit, const kit::Corner& corner,
                 const std::string& arc, const std::vector<std::filesystem::path>& libraries,
                 const std::filesystem::path& report, const std::filesystem::path& netlist_dir = {});

}  // namespace fl::charz
