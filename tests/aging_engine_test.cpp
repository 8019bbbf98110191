#include "aging/engine.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "aging/rates.hpp"

namespace fl::aging {
namespace {

namespace fs = std::filesystem;

const fs::path kCases = fs::path(FL_SOURCE_DIR) / "tests/cases";
constexpr double kToxN = 2.2404;
constexpr double kToxP = 1.9704;
constexpr double kStress = 1.2;
constexpr double kMicrovolt = 1e-6;
const double kT25 = kBoltzmannEv * (25 + kZeroCelsius);

struct Device {
  Kind kind;
  double tox_nm;
};

const Device kDevices[] = {{Kind::Pmos, kToxP}, {Kind::Nmos, kToxN}};

// closed form of dp/dt = (1 - p)/tau_c - p/tau_e over a constant bias
double master(double start, const Times& times, double duration_s) {
  const double rate = 1 / times.tau_c_s + 1 / times.tau_e_s;
  const double equilibrium = 1 / times.tau_c_s / rate;
  return equilibrium + (start - equilibrium) * std::exp(-rate * duration_s);
}

double separation_decades(const Defect& defect, double tox_nm, double tau0_s) {
  const auto logs = log_times(defect, kStress, 25, tox_nm, tau0_s);
  return std::abs(logs.ln_tau_c - logs.ln_tau_e) / std::log(10.0);
}

// Eq. (1) against the master equation

TEST(AgingClosedForm, StressStep) {
  const auto ensemble = read_ensemble(kCases / "ens_small.csv");
  for (const auto& device : kDevices) {
    SCOPED_TRACE(kind_name(device.kind));
    const auto defects = ensemble.of(device.kind);
    const TimeTable table(defects, device.tox_nm, ensemble.tau0_s, 25, 0.0, kStress);
    double widest = 0;
    double expected = 0;
    for (const auto& defect : defects) {
      widest = std::max(widest, separation_decades(defect, device.tox_nm, ensemble.tau0_s));
      const auto stressed = times(defect, kStress, 25, device.tox_nm, ensemble.tau0_s);
      expected += master(0, stressed, 300) * defect.shift_mv * 1e-3;
    }
    ASSERT_GT(widest, 3) << "a swap of tau_c and tau_e would go unseen";

    Occupancy occupancy(defects.size());
    for (double duration : {50.0, 100.0, 150.0}) occupancy.apply(table, {duration, kStress});
    const double got = occupancy.shift_v(defects);
    std::cout << kind_name(device.kind) << " after 300 s of stress: " << got * 1e3 << " mV, off by "
              << std::abs(got - expected) / kMicrovolt << " uV\n";
    EXPECT_NEAR(got, expected, kMicrovolt);
  }
}

TEST(AgingClosedForm, StressThenRecovery) {
  const auto ensemble = read_ensemble(kCases / "ens_small.csv");
  for (const auto& device : kDevices) {
    SCOPED_TRACE(kind_name(device.kind));
    const auto defects = ensemble.of(device.kind);
    const TimeTable table(defects, device.tox_nm, ensemble.tau0_s, 25, 0.0, kStress);
    double expected = 0;
    for (const auto& defect : defects) {
      const auto stressed = times(defect, kStress, 25, device.tox_nm, ensemble.tau0_s);
      const auto relaxed = times(defect, 0.0, 25, device.tox_nm, ensemble.tau0_s);
      expected += master(master(0, stressed, 300), relaxed, 0.02) * defect.shift_mv * 1e-3;
    }

    Occupancy occupancy(defects.size());
    occupancy.apply(table, {300, kStress});
    for (double duration : {0.005, 0.005, 0.01}) occupancy.apply(table, {duration, 0.0});
    const double got = occupancy.shift_v(defects);
    std::cout << kind_name(device.kind) << " after 300 s of stress and 20 ms of recovery: " << got * 1e3
              << " mV, off by " << std::abs(got - expected) / kMicrovolt << " uV\n";
    EXPECT_NEAR(got, expected, kMicrovolt);
  }
}

// repeated patterns

TEST(AgingPattern, MatchesStepByStep) {
  const auto ensemble = read_ensemble(kCases / "ens_small.csv");
  const auto defects = ensemble.of(Kind::Pmos);
  const TimeTable table(defects, kToxP, ensemble.tau0_s, 25, 0.0, kStress);
  const std::vector<Step> period{{0.1, kStress}, {0.2, 0.0}, {0.05, 0.6}};

  Occupancy folded(defects.size());
  Occupancy stepped(defects.size());
  folded.apply(table, {1.0, kStress});
  stepped.apply(table, {1.0, kStress});
  folded.apply_pattern(table, period, 200);
  for (int n = 0; n < 200; ++n)
    for (const auto& step : period) stepped.apply(table, step);
  for (std::size_t i = 0; i < defects.size(); ++i)
    EXPECT_NEAR(folded.occupancy()[i], stepped.occupancy()[i], 1e-12) << "defect " << defects[i].id;
}

// The reference composes plain factors in binary128, whose 113-bit significand keeps the 5 ns
// factors apart from 1, and takes the N-th power by repeated squaring.
using Quad = __float128;

Quad exp_quad(Quad x) {
  int halvings = 0;
  while (x > Quad(1e-3) || x < Quad(-1e-3)) {
    x /= 2;
    ++halvings;
  }
  Quad sum = 1, term = 1;
  for (int k = 1; k < 30; ++k) {
    term *= x / k;
    sum += term;
  }
  while (halvings-- > 0) sum *= sum;
  return sum;
}

Quad power(Quad base, std::uint64_t exponent) {
  Quad result = 1;
  while (exponent) {
    if (exponent & 1) result *= base;
    base *= base;
    exponent >>= 1;
  }
  return result;
}

// R = 1 and x_T = t_ox / 10, with tau_c = target and tau_e = 1000·target at 1.2 V and 25 C.
// For R = 1, sqrt(S) = sqrt(ε12) + sqrt(ε21) gives the wanted barriers. The shallow depth keeps
// tau_e at 0 V well above tau_c under stress, so the slow defects charge up over the ten years.
std::vector<Defect> defects_to_order(double tau0_s) {
  std::vector<Defect> defects;
  for (int half_decade = 6; half_decade <= 20; ++half_decade) {
    const double capture = kT25 * std::log(std::pow(10.0, half_decade / 2.0) / tau0_s);
    const double emission = capture + kT25 * std::log(1000.0);
    Defect defect;
    defect.id = half_decade;
    defect.kind = Kind::Pmos;
    defect.depth_nm = kToxP / 10;
    defect.relaxation_ev = std::pow(std::sqrt(capture) + std::sqrt(emission), 2);
    defect.trap_level_ev = capture - emission + 0.1 * kStress;
    defect.curvature_ratio = 1;
    defect.shift_mv = 1;
    defects.push_back(defect);
  }
  return defects;
}

// Measured: the engine is within 1e-11 uV of the binary128 reference. Plain factors in double
// leave the five defects from 1e8 s up at 0/0 and miss the other ten by 25 uV in total, 17 uV of
// it on the 1e7.5 s defect alone.
TEST(AgingPattern, TenYearsAt100MHz) {
  const double tau0_s = 1e-13;
  const auto defects = defects_to_order(tau0_s);
  const TimeTable table(defects, kToxP, tau0_s, 25, 0.0, kStress);
  const std::vector<Step> period{{5e-9, kStress}, {5e-9, 0.0}};
  const std::uint64_t periods = 31536000000000000ULL;   // ten years of 365 days

  // made to order
  for (const auto& defect : defects) {
    const auto stressed = times(defect, kStress, 25, kToxP, tau0_s);
    ASSERT_NEAR(std::log10(stressed.tau_c_s), defect.id / 2.0, 1e-9);
    ASSERT_NEAR(std::log10(stressed.tau_e_s / stressed.tau_c_s), 3, 1e-9);
  }

  Occupancy occupancy(defects.size());
  occupancy.apply_pattern(table, period, static_cast<double>(periods));

  // binary128 and plain double references
  std::vector<double> ln_tau_c[2], ln_tau_e[2];
  table.lookup(kStress, ln_tau_c[0], ln_tau_e[0]);
  table.lookup(0.0, ln_tau_c[1], ln_tau_e[1]);
  double reference_v = 0, plain_miss_v = 0, worst_occupancy = 0;
  int plain_undefined = 0;
  for (std::size_t i = 0; i < defects.size(); ++i) {
    Quad factor = 1, offset = 0;
    double plain_factor = 1, plain_offset = 0;
    for (int k = 0; k < 2; ++k) {
      const Quad capture = 1 / Quad(std::exp(ln_tau_c[k][i]));
      const Quad emission = 1 / Quad(std::exp(ln_tau_e[k][i]));
      const Quad step_factor = exp_quad(-Quad(5e-9) * (capture + emission));
      factor *= step_factor;
      offset = step_factor * offset + (1 - step_factor) * capture / (capture + emission);

      const double a = std::exp(-ln_tau_c[k][i]), e = std::exp(-ln_tau_e[k][i]);
      const double plain_step = std::exp(-5e-9 * (a + e));
      plain_factor *= plain_step;
      plain_offset = plain_step * plain_offset + (1 - plain_step) * a / (a + e);
    }
    const double reference = double(offset * (1 - power(factor, periods)) / (1 - factor));
    const double plain = plain_offset * (1 - std::pow(plain_factor, static_cast<double>(periods))) / (1 - plain_factor);
    reference_v += reference * defects[i].shift_mv * 1e-3;
    if (std::isfinite(plain))
      plain_miss_v += std::abs(plain - reference) * defects[i].shift_mv * 1e-3;
    else
      ++plain_undefined;
    worst_occupancy = std::max(worst_occupancy, std::abs(occupancy.occupancy()[i] - reference));
    std::cout << "tau_c 1e" << defects[i].id / 2.0 << " s: occupancy " << occupancy.occupancy()[i] << ", reference "
              << reference << ", plain factors " << plain << "\n";
  }

  const double got_v = occupancy.shift_v(defects);
  std::cout << "ten years at 100 MHz: " << got_v * 1e3 << " mV, off by " << std::abs(got_v - reference_v) / kMicrovolt
            << " uV (worst occupancy error " << worst_occupancy << "); plain factors in double leave "
            << plain_undefined << " of " << defects.size() << " defects at 0/0 and miss the others by "
            << plain_miss_v / kMicrovolt << " uV in total\n";
  EXPECT_NEAR(got_v, reference_v, kMicrovolt);
}

TEST(AgingPattern, FrozenDefectStaysPut) {
  // 200 eV puts tau near e^1900 s, so both rates underflow to zero
  auto defects = read_ensemble(kCases / "ens_small.csv").of(Kind::Pmos);
  defects[0].relaxation_ev = 200;
  const TimeTable table(defects, kToxP, 1e-13, 25, 0.0, kStress);
  Occupancy occupancy(defects.size());
  occupancy.apply_pattern(table, {{5e-9, kStress}, {5e-9, 0.0}}, 3.1536e16);
  EXPECT_EQ(occupancy.occupancy()[0], 0.0);
  EXPECT_GT(occupancy.occupancy()[1], 0.0);
}

TEST(AgingPattern, ZeroRepetitionsChangeNothing) {
  const auto defects = read_ensemble(kCases / "ens_small.csv").of(Kind::Pmos);
  const TimeTable table(defects, kToxP, 1e-13, 25, 0.0, kStress);
  Occupancy occupancy(defects.size());
  occupancy.apply(table, {10, kStress});
  const auto before = occupancy.occupancy();
  occupancy.apply_pattern(table, {{5e-9, kStress}, {5e-9, 0.0}}, 0);
  EXPECT_EQ(occupancy.occupancy(), before);
}

TEST(AgingPattern, RefusesNegativeRepetitions) {
  const auto defects = read_ensemble(kCases / "ens_small.csv").of(Kind::Pmos);
  const TimeTable table(defects, kToxP, 1e-13, 25, 0.0, kStress);
  Occupancy occupancy(defects.size());
  EXPECT_THROW(occupancy.apply_pattern(table, {{5e-9, kStress}}, -1), Error);
  EXPECT_THROW(occupancy.apply_pattern(table, {{5e-9, kStress}}, std::nan("")), Error);
}

// occupancy

TEST(AgingOccupancy, StartsEmpty) {
  const auto defects = read_ensemble(kCases / "ens_small.csv").of(Kind::Pmos);
  Occupancy occupancy(defects.size());
  EXPECT_EQ(occupancy.occupancy(), std::vector<double>(defects.size(), 0.0));
  EXPECT_EQ(occupancy.shift_v(defects), 0.0);
  EXPECT_EQ(occupancy.updates(), 0);
}

TEST(AgingOccupancy, ShiftIsTheWeightedSumInVolts) {
  const auto defects = read_ensemble(kCases / "ens_small.csv").of(Kind::Pmos);
  const TimeTable table(defects, kToxP, 1e-13, 25, 0.0, kStress);
  Occupancy occupancy(defects.size());
  occupancy.apply(table, {1e12, kStress});
  double expected_mv = 0;
  for (const auto& defect : defects) {
    const auto stressed = times(defect, kStress, 25, kToxP, 1e-13);
    expected_mv += stressed.tau_e_s / (stressed.tau_c_s + stressed.tau_e_s) * defect.shift_mv;
  }
  EXPECT_NEAR(occupancy.shift_v(defects), expected_mv * 1e-3, 1e-12);
}

TEST(AgingOccupancy, CountsDefectUpdates) {
  const auto defects = read_ensemble(kCases / "ens_small.csv").of(Kind::Pmos);
  const TimeTable table(defects, kToxP, 1e-13, 25, 0.0, kStress);
  Occupancy occupancy(defects.size());
  occupancy.apply(table, {1, kStress});
  occupancy.apply_pattern(table, {{5e-9, kStress}, {5e-9, 0.0}}, 1e6);
  EXPECT_EQ(occupancy.updates(), 9);
}

TEST(AgingOccupancy, RefusesMismatchedTableAndNegativeDuration) {
  const auto defects = read_ensemble(kCases / "ens_small.csv").of(Kind::Pmos);
  const TimeTable table(defects, kToxP, 1e-13, 25, 0.0, kStress);
  Occupancy wrong(defects.size() + 1);
  EXPECT_THROW(wrong.apply(table, {1, kStress}), Error);
  EXPECT_THROW(wrong.shift_v(defects), Error);
  Occupancy occupancy(defects.size());
  EXPECT_THROW(occupancy.apply(table, {-1e-12, kStress}), Error);
  EXPECT_NO_THROW(occupancy.apply(table, {0, kStress}));
  EXPECT_THROW(occupancy.apply(table, {1, kStress + 1e-9}), Error);
}

// the ensemble's own figures

struct TenYears {
  double shift_v;
  double separated;   // fraction at least three decades apart under stress
};

TenYears ten_years_of_stress(Kind kind, double tox_nm) {
  const auto ensemble = read_ensemble(kCases / "ens_nbti.csv");
  const auto defects = ensemble.of(kind);
  const TimeTable table(defects, tox_nm, ensemble.tau0_s, 25, 0.0, kStress);
  Occupancy occupancy(defects.size());
  occupancy.apply(table, {3.1536e8, kStress});
  int separated = 0;
  for (const auto& defect : defects) separated += separation_decades(defect, tox_nm, ensemble.tau0_s) >= 3;
  TenYears result{occupancy.shift_v(defects), double(separated) / defects.size()};
  std::cout << kind_name(kind) << ": " << result.shift_v * 1e3 << " mV after ten years at 1.2 V and 25 C, "
            << result.separated * 100 << " % of defects at least three decades apart under stress\n";
  return result;
}

TEST(AgingNbtiEnsemble, TensOfMillivoltsOnAStressedPmos) {
  const auto pmos = ten_years_of_stress(Kind::Pmos, kToxP);
  const auto nmos = ten_years_of_stress(Kind::Nmos, kToxN);
  EXPECT_GE(pmos.shift_v, 0.010);
  EXPECT_LT(pmos.shift_v, 0.100);
  EXPECT_GT(nmos.shift_v, 0.0);
  EXPECT_LT(nmos.shift_v, pmos.shift_v / 2);
}

TEST(AgingNbtiEnsemble, MostDefectsDecadesApartUnderStress) {
  EXPECT_GT(ten_years_of_stress(Kind::Pmos, kToxP).separated, 0.5);
  EXPECT_GT(ten_years_of_stress(Kind::Nmos, kToxN).separated, 0.5);
}

}  // namespace
}  // namespace fl::aging
