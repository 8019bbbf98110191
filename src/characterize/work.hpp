// What the characteriser holds for one cell while it runs; shared by the run and the library writer
#pragma once

#include <cmath>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "characterize/arcs.hpp"
#include "characterize/cell.hpp"
#include "characterize/deck.hpp"
#include "characterize/grid.hpp"
#include "characterize/library.hpp"

namespace fl::charz {

struct PassiveResult {
  State state;
  std::vector<double> rise_energy, fall_energy;
  double rise_capacitance = 0, fall_capacitance = 0;
};

// one constraint or pulse search, for the run report
struct SearchRecord {
  std::string table;        // CLK->D setup_rising rise
  std::string series;       // the table's side state
  GridPoint point;
  std::string guess_kind;   // quadratic, linear, nearest or none
  double guess = NAN;       // the first bracket's centre
  double linear_guess = NAN;   // the guess without its quadratic correction, where there was one
  double value = NAN;
  int trials = 0;
};

// internal energy of one side state of a delay case at each grid point with an energy run (J)
using StateEnergy = std::map<GridPoint, double>;

struct CellWork {
  CellModel model;
  Context context;
  Arcs arcs;
  OtherLoads other;                                                 // on the outputs not timed
  std::map<std::string, std::map<std::string, double>> voltages;   // by state_key
  std::vector<std::vector<std::unique_ptr<Refiner>>> delay_grids;        // arc, case
  std::vector<std::map<int, std::unique_ptr<Refiner>>> constraint_grids; // arc, constrained edge (1 rise)
  std::vector<std::unique_ptr<Refiner>> pulse_grids;
  std::map<size_t, std::map<size_t, std::vector<StateEnergy>>> energy;   // delay arc -> case -> side state
  std::vector<std::pair<State, double>> leakage;
  std::map<std::string, std::vector<PassiveResult>> passive;
  std::map<std::string, std::vector<std::pair<GridPoint, double>>> known;    // constraint series -> values so far
  std::map<size_t, std::map<size_t, std::map<GridPoint, std::vector<double>>>> waveforms;  // delay arc, case
  std::map<size_t, std::map<size_t, std::map<GridPoint, Bounding>>> bounds;               // delay arc, case
  std::map<std::string, double> references;                                 // delays with a distant data edge
  std::map<std::string, long> runs_by_kind;                                 // transients and operating points run
  std::map<std::string, long> stopped_by_kind;                              // of those, transients a stop ended
  std::map<std::string, double> seconds_by_kind;                            // worker seconds of those tasks
  std::vector<SearchRecord> searches;
};

}  // namespace fl::charz
