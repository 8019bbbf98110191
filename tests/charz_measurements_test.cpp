#include "characterize/measurements.hpp"

#include <iterator>

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>

#include "characterize/cell.hpp"

namespace fl::charz {
namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double fJ = 1e-15;
constexpr double kVdd = 1.2;
constexpr double kLeak = 10e-9;   // A drawn from the supply between events

// samples every 1 ps from 0 to stop_ps; f takes the time in ps
spice::Samples grid(int stop_ps) {
  spice::Samples time;
  for (int k = 0; k <= stop_ps; ++k) time.push_back(k * ps);
  return time;
}

spice::Samples sample(int stop_ps, const std::function<double(double)>& f) {
  spice::Samples value;
  for (int k = 0; k <= stop_ps; ++k) value.push_back(f(k));
  return value;
}

// triangle from start to start + base (ps), apex in the middle
double triangle(double t, double start, double base, double peak) {
  double x = (t - start) / base;
  if (x <= 0 || x >= 1) return 0;
  return peak * (x < 0.5 ? 2 * x : 2 * (1 - x));
}

double ramp(double t, double start, double length, double from, double to) {
  double x = std::clamp((t - start) / length, 0.0, 1.0);
  return from + (to - from) * x;
}

// Supply current of one event: 2 mA peak over 380 ps, so 380 fC from the supply, plus leakage.
// The source's branch current is negative while it delivers.
double supply(double t, double start) { return -kLeak - triangle(t, start, 380, 2e-3); }

// internal_energy

TEST(MeasureEnergy, RisingOutputSubtractsTheLoadAndLeakage) {
  // supply 1.2 V * 380 fC = 456 fJ; load 300 fF * 1.44 V^2 = 432 fJ; leakage 10 nA held over the
  // window cancels the leakage part of the charge: 456 - 432 = 24 fJ
  auto time = grid(2000);
  auto current = sample(2000, [](double t) { return supply(t, 500); });
  EXPECT_NEAR(internal_energy(time, current, kVdd, 0, 2000 * ps, 1, 300 * fF), 24 * fJ, 1e-6 * fJ);
  EXPECT_NEAR(internal_energy(time, current, kVdd, 100 * ps, 1500 * ps, 1, 300 * fF), 24 * fJ, 1e-6 * fJ);
}

TEST(MeasureEnergy, RisingOutputShortOfItsRailTakesOffOnlyTheChargeTheLoadTook) {
  // the output 1.2 mV (0.1 %) short of VDD at the window's end: the supply has delivered
  // 300 fF * 1.1988 V of charge at 1.2 V, 431.568 fJ, so 0.432 fJ more is the event's own
  auto time = grid(2000);
  auto current = sample(2000, [](double t) { return supply(t, 500); });
  double short_of_rail = internal_energy(time, current, kVdd, 0, 2000 * ps, 1, 300 * fF, std::nullopt, kVdd - 1.2e-3);
  EXPECT_NEAR(short_of_rail, 24.432 * fJ, 1e-6 * fJ);
  EXPECT_NEAR(internal_energy(time, current, kVdd, 0, 2000 * ps, 1, 300 * fF, std::nullopt, kVdd), 24 * fJ, 1e-6 * fJ);
  // a falling output's swing is no supply charge
  EXPECT_NEAR(internal_energy(time, current, kVdd, 0, 2000 * ps, 0, 300 * fF, std::nullopt, -kVdd), 456 * fJ, 1e-6 * fJ);
}

TEST(MeasureEnergy, FallingOutputKeepsTheLoadTerm) {
  auto time = grid(2000);
  auto current = sample(2000, [](double t) { return supply(t, 500); });
  double fall = internal_energy(time, current, kVdd, 0, 2000 * ps, 0, 300 * fF);
  double rise = internal_energy(time, current, kVdd, 0, 2000 * ps, 1, 300 * fF);
  EXPECT_NEAR(fall, 456 * fJ, 1e-6 * fJ);
  // swapping the sense moves the answer by C * V^2 = 432 fJ
  EXPECT_NEAR(fall - rise, 432 * fJ, 1e-6 * fJ);
}

TEST(MeasureEnergy, LeakageIsTakenAtTheWindowStart) {
  // 1 uA of leakage over 2 ns is 2 fC; with the event removed the energy is zero
  auto time = grid(2000);
  auto current = sample(2000, [](double) { return -1e-6; });
  EXPECT_NEAR(internal_energy(time, current, kVdd, 0, 2000 * ps, 0, 0), 0, 1e-9 * fJ);
  EXPECT_NEAR(internal_energy(time, current, kVdd, 0, 2000 * ps, 1, 10 * fF), -14.4 * fJ, 1e-6 * fJ);
}

// event_end

TEST(MeasureEventEnd, SupplyCurrentDecidesWhenItSettlesLast) {
  // output: 1.2 V * (1 - exp(-(t - 500 ps) / 50 ps)) is within 1.2 mV of the rail after
  // 50 ps * ln(1000) = 345.39 ps, at 845.39 ps; the current's triangle falls from 2 mA at 690 ps
  // to 0 at 880 ps and is within 0.1 % of its 2 mA peak (2 uA) from 880 - 0.19 = 879.81 ps
  auto time = grid(3000);
  auto output = sample(3000, [](double t) { return t < 500 ? 0 : kVdd * (1 - std::exp(-(t - 500) / 50)); });
  auto current = sample(3000, [](double t) { return supply(t, 500); });
  auto end = event_end(time, output, 1, current, kVdd, 600 * ps);
  ASSERT_TRUE(end);
  EXPECT_NEAR(*end, 879.81 * ps, 0.01 * ps);
}

TEST(MeasureEventEnd, OutputDecidesWhenItSettlesLast) {
  // tau 100 ps: 500 + 100 * ln(1000) = 1190.78 ps
  auto time = grid(3000);
  auto output = sample(3000, [](double t) { return t < 500 ? 0 : kVdd * (1 - std::exp(-(t - 500) / 100)); });
  auto current = sample(3000, [](double t) { return supply(t, 500); });
  auto end = event_end(time, output, 1, current, kVdd, 600 * ps);
  ASSERT_TRUE(end);
  EXPECT_NEAR(*end, (500 + 100 * std::log(1000.0)) * ps, 0.05 * ps);
}

TEST(MeasureEventEnd, FallingOutput) {
  auto time = grid(3000);
  auto output = sample(3000, [](double t) { return t < 500 ? kVdd : kVdd * std::exp(-(t - 500) / 100); });
  auto current = sample(3000, [](double t) { return supply(t, 500); });
  auto end = event_end(time, output, 0, current, kVdd, 600 * ps);
  ASSERT_TRUE(end);
  EXPECT_NEAR(*end, (500 + 100 * std::log(1000.0)) * ps, 0.05 * ps);
}

TEST(MeasureEventEnd, RunEndingFirstGivesNothing) {
  auto time = grid(1100);
  auto output = sample(1100, [](double t) { return t < 500 ? 0 : kVdd * (1 - std::exp(-(t - 500) / 100)); });
  auto current = sample(1100, [](double t) { return supply(t, 500); });
  EXPECT_FALSE(event_end(time, output, 1, current, kVdd, 600 * ps));
}

TEST(MeasureEventEnd, RunEndingWhileTheCurrentStillFallsGivesNothing) {
  // the output is at its rail by 200 ps; the run stops at 800 ps, 80 ps before the current's
  // triangle ends, when 0.84 mA is still drawn
  auto time = grid(800);
  auto output = sample(800, [](double t) { return ramp(t, 100, 100, 0, kVdd); });
  auto current = sample(800, [](double t) { return supply(t, 500); });
  EXPECT_FALSE(event_end(time, output, 1, current, kVdd, 200 * ps));
}

// measure_edge on a clock ramp (50 % at 1 ns, 100 ps slew) and a straight output ramp

struct EdgeCase {
  int stop_ps = 3000;
  int output_to = 1;
  double output_start = 1200, output_length = 200;   // ps, rail to rail
  double output_end_level = -1;                       // where the output ramp ends; -1: the new rail
};

spice::Waveform edge_wave(const EdgeCase& c) {
  spice::Waveform wave;
  wave.time = grid(c.stop_ps);
  double ramp_length = 100 / 0.6;
  wave.vectors["v(clk)"] = sample(c.stop_ps, [&](double t) { return ramp(t, 1000 - ramp_length / 2, ramp_length, 0, kVdd); });
  double from = c.output_to ? 0 : kVdd;
  double to = c.output_end_level >= 0 ? c.output_end_level : (c.output_to ? kVdd : 0);
  wave.vectors["v(q)"] = sample(c.stop_ps, [&](double t) { return ramp(t, c.output_start, c.output_length, from, to); });
  wave.vectors["vpower#branch"] = sample(c.stop_ps, [](double t) { return supply(t, 1100); });
  return wave;
}

EdgeSpec edge_spec(int output_to) {
  EdgeSpec spec;
  spec.input = "v(clk)";
  spec.output = "v(q)";
  spec.supply_current = "vpower#branch";
  spec.input_to = 1;
  spec.output_to = output_to;
  spec.vdd = kVdd;
  spec.t_input = 1000 * ps;
  spec.t_window = 800 * ps;
  spec.energy = true;
  spec.load = 300 * fF;
  return spec;
}

TEST(MeasureEdge, RisingOutputDelaySlewAndEnergy) {
  // output 50 % at 1300 ps, 20-80 % over 0.6 * 200 ps
  auto result = measure_edge(edge_wave({}), edge_spec(1));
  EXPECT_TRUE(result["complete"].get<bool>());
  EXPECT_NEAR(result["delay"].get<double>(), 300 * ps, 1e-6 * ps);
  EXPECT_NEAR(result["transition"].get<double>(), 120 * ps, 1e-6 * ps);
  // the window ends 0.19 ps before the triangle does, which leaves out 2e-4 fJ
  EXPECT_NEAR(result["energy"].get<double>(), 24 * fJ, 1e-3 * fJ);
  // the band is 0.1 % of the run's 2 mA current swing, 2 uA, which the falling side of the
  // triangle (2 mA over 190 ps) reaches 0.19 ps before it ends at 1480 ps
  EXPECT_NEAR(result["window_end"].get<double>(), 1479.81 * ps, 0.01 * ps);
}

TEST(MeasureEdge, FallingOutputKeepsTheLoadTerm) {
  EdgeCase c;
  c.output_to = 0;
  auto result = measure_edge(edge_wave(c), edge_spec(0));
  EXPECT_TRUE(result["complete"].get<bool>());
  EXPECT_NEAR(result["delay"].get<double>(), 300 * ps, 1e-6 * ps);
  EXPECT_NEAR(result["transition"].get<double>(), 120 * ps, 1e-6 * ps);
  EXPECT_NEAR(result["energy"].get<double>(), 456 * fJ, 1e-3 * fJ);
}

TEST(MeasureEdge, WaveformCrossingsFollowTheOutputRampBothWays) {
  // the output ramp starts 200 ps after the input's 50 % point and takes 200 ps, so fraction f
  // of the swing is passed at 200 + 200 f ps whichever way it goes
  for (int output_to : {1, 0}) {
    EdgeCase c;
    c.output_to = output_to;
    auto result = measure_edge(edge_wave(c), edge_spec(output_to));
    const auto& crossings = result["crossings"];
    ASSERT_EQ(crossings.size(), std::size(liberty::kEcsmFractions));
    for (size_t k = 0; k < crossings.size(); ++k)
      EXPECT_NEAR(crossings[k].get<double>(), (200 + 200 * liberty::kEcsmFractions[k]) * ps, 1e-6 * ps) << output_to << " " << k;
  }
}

TEST(MeasureEdge, OutputPastItsFarThresholdButShortOfTheWaveformsEndIsIncomplete) {
  // 97 % of the rail passes the 80 % slew threshold and not the waveform's 98 %
  EdgeCase c;
  c.output_end_level = 0.97 * kVdd;
  c.output_length = 200 * 0.97;
  auto result = measure_edge(edge_wave(c), edge_spec(1));
  EXPECT_FALSE(result["complete"].get<bool>());
  EXPECT_NE(result["reason"].get<std::string>().find("did not reach"), std::string::npos);
}

TEST(MeasureEdge, OutputsThatSwitchTogetherShareTheInternalEnergy) {
  // Q falls while Q_N rises into 100 fF: 456 fJ drawn, 144 fJ of it Q_N's load, the rest halved
  EdgeCase c;
  c.output_to = 0;
  auto spec = edge_spec(0);
  spec.other_rising_load = 100 * fF;
  spec.sharing = 2;
  EXPECT_NEAR(measure_edge(edge_wave(c), spec)["energy"].get<double>(), 156 * fJ, 1e-3 * fJ);
  spec.sharing = 0;
  EXPECT_THROW(measure_edge(edge_wave(c), spec), Error);
}

TEST(MeasureEdge, DerateScalesTheTransition) {
  auto spec = edge_spec(1);
  spec.thresholds.derate = 0.5;
  auto result = measure_edge(edge_wave({}), spec);
  EXPECT_NEAR(result["transition"].get<double>(), 240 * ps, 1e-6 * ps);
}

TEST(MeasureEdge, InputAwayFromItsExpectedTimeThrows) {
  auto wave = edge_wave({});
  auto spec = edge_spec(1);
  spec.t_input = 1001 * ps;
  EXPECT_THROW(measure_edge(wave, spec), Error);
  spec.t_input = 999.9 * ps;
  EXPECT_THROW(measure_edge(wave, spec), Error);
  spec.t_input = 1000.03 * ps;
  EXPECT_NO_THROW(measure_edge(wave, spec));
}

TEST(MeasureEdge, InputThatNeverCrossesThrows) {
  auto wave = edge_wave({});
  wave.vectors["v(clk)"].assign(wave.time.size(), 0.0);
  EXPECT_THROW(measure_edge(wave, edge_spec(1)), Error);
}

TEST(MeasureEdge, OutputShortOfItsFarThresholdIsIncomplete) {
  // the run ends with the output at 70 % of the rail, below the 80 % threshold
  EdgeCase c;
  c.stop_ps = 1500;
  c.output_length = 300;
  c.output_end_level = 0.7 * kVdd;
  auto result = measure_edge(edge_wave(c), edge_spec(1));
  EXPECT_FALSE(result["complete"].get<bool>());
  EXPECT_FALSE(result.contains("transition"));
}

TEST(MeasureEdge, FallingOutputShortOfItsFarThresholdIsIncomplete) {
  EdgeCase c;
  c.stop_ps = 1500;
  c.output_to = 0;
  c.output_length = 300;
  c.output_end_level = 0.3 * kVdd;
  auto result = measure_edge(edge_wave(c), edge_spec(0));
  EXPECT_FALSE(result["complete"].get<bool>());
}

TEST(MeasureEdge, RunEndingBeforeTheSupplySettlesIsIncomplete) {
  // the output is at its rail by 1400 ps, but the supply current runs to 1480 ps
  EdgeCase c;
  c.stop_ps = 1450;
  auto result = measure_edge(edge_wave(c), edge_spec(1));
  EXPECT_FALSE(result["complete"].get<bool>());
  EXPECT_FALSE(result.contains("energy"));
}

TEST(MeasureEdge, OutputBackAtTheOldRailThrows) {
  auto wave = edge_wave({});
  auto& q = wave.vectors["v(q)"];
  for (size_t k = 2000; k < q.size(); ++k) q[k] = 0;
  auto spec = edge_spec(1);
  spec.energy = false;
  EXPECT_THROW(measure_edge(wave, spec), Error);
}

TEST(MeasureEdge, OutputThatNeverSwitchesInALongRunThrows) {
  EdgeCase c;
  c.stop_ps = 25000;
  c.output_start = 30000;
  EXPECT_THROW(measure_edge(edge_wave(c), edge_spec(1)), Error);
}

TEST(MeasureEdge, MissingVectorThrows) {
  auto wave = edge_wave({});
  wave.vectors.erase("vpower#branch");
  EXPECT_ANY_THROW(measure_edge(wave, edge_spec(1)));
}

// measure_passive: input up at 1 ns and down at 3 ns with the output still

TEST(MeasurePassive, CapacitanceAndEnergyOfEachRamp) {
  // pin charge: 2.4 fC in on the rise (2.0 fF at 1.2 V), 2.64 fC out on the fall (2.2 fF);
  // supply charge: 5 fC on the rise (6 fJ), 3 fC on the fall (3.6 fJ), plus leakage
  spice::Waveform wave;
  wave.time = grid(5000);
  wave.vectors["v_d#branch"] = sample(5000, [](double t) {
    return -triangle(t, 950, 100, 2 * 2.4e-15 / 100e-12) + triangle(t, 2950, 100, 2 * 2.64e-15 / 100e-12);
  });
  wave.vectors["vpower#branch"] = sample(5000, [](double t) {
    return -kLeak - triangle(t, 950, 200, 2 * 5e-15 / 200e-12) - triangle(t, 2950, 200, 2 * 3e-15 / 200e-12);
  });
  PassiveSpec spec;
  spec.input = "v(d)";
  spec.input_current = "v_d#branch";
  spec.supply_current = "vpower#branch";
  spec.vdd = kVdd;
  spec.rise_start = 900 * ps;
  spec.fall_start = 2900 * ps;
  spec.stop = 4500 * ps;
  auto result = measure_passive(wave, spec);
  EXPECT_NEAR(result["rise_capacitance"].get<double>(), 2.0 * fF, 1e-6 * fF);
  EXPECT_NEAR(result["fall_capacitance"].get<double>(), 2.2 * fF, 1e-6 * fF);
  EXPECT_NEAR(result["rise_energy"].get<double>(), 6.0 * fJ, 1e-6 * fJ);
  EXPECT_NEAR(result["fall_energy"].get<double>(), 3.6 * fJ, 1e-6 * fJ);
}

TEST(MeasurePassive, WindowPastTheRunThrows) {
  spice::Waveform wave;
  wave.time = grid(2000);
  wave.vectors["v_d#branch"] = sample(2000, [](double) { return 0.0; });
  wave.vectors["vpower#branch"] = sample(2000, [](double) { return -kLeak; });
  PassiveSpec spec;
  spec.input_current = "v_d#branch";
  spec.supply_current = "vpower#branch";
  spec.vdd = kVdd;
  spec.rise_start = 100 * ps;
  spec.fall_start = 1000 * ps;
  spec.stop = 2500 * ps;
  EXPECT_ANY_THROW(measure_passive(wave, spec));
}

}  // namespace
}  // namespace fl::charz
