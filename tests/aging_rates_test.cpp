#include "aging/rates.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>

namespace fl::aging {
namespace {

namespace fs = std::filesystem;

const fs::path kCases = fs::path(FL_SOURCE_DIR) / "tests/cases";
constexpr double kToxN = 2.2404;
constexpr double kToxP = 1.9704;
const double kT25 = kBoltzmannEv * (25 + kZeroCelsius);

Defect defect_of(int id) {
  for (const auto& defect : read_ensemble(kCases / "ens_small.csv").defects)
    if (defect.id == id) return defect;
  throw std::runtime_error("no defect " + std::to_string(id) + " in ens_small.csv");
}

Defect unit_curvature(double level, double relaxation) {
  Defect defect;
  defect.id = 90;
  defect.kind = Kind::Pmos;
  defect.depth_nm = 0.9852;
  defect.trap_level_ev = level;
  defect.relaxation_ev = relaxation;
  defect.curvature_ratio = 1;
  return defect;
}

// barrier

TEST(AgingBarrier, UnitCurvatureIsTheClosedForm) {
  const double relaxation = 3.0;
  for (double u = -2.0; u <= 2.0; u += 0.125) {
    const auto defect = unit_curvature(0.4, relaxation);
    const double level = 0.4 - 0.5 * u;
    const auto energies = barrier(defect, u, kToxP);
    const double expected = (relaxation + level) * (relaxation + level) / (4 * relaxation);
    EXPECT_NEAR(energies.capture_ev, expected, 1e-14 * expected) << "u = " << u;
    EXPECT_NEAR(energies.emission_ev, expected - level, 1e-13) << "u = " << u;
  }
}

TEST(AgingBarrier, ContinuousAcrossUnitCurvature) {
  auto defect = unit_curvature(0.4, 4.0);
  const double at_one = barrier(defect, 1.2, kToxP).capture_ev;
  for (double ratio : {1 - 1e-12, 1 + 1e-12, 1 - 1e-7, 1 + 1e-7}) {
    defect.curvature_ratio = ratio;
    EXPECT_NEAR(barrier(defect, 1.2, kToxP).capture_ev, at_one, 4 * std::abs(ratio - 1)) << "R = " << ratio;
  }
}

TEST(AgingBarrier, UnitCurvatureByHand) {
  // ΔE = 0.4 - 0.6 = -0.2 eV: ε12 = 3.8² / 16, ε21 = ε12 + 0.2
  const auto stressed = barrier(defect_of(1), 1.2, kToxP);
  EXPECT_NEAR(stressed.capture_ev, 0.9025, 1e-12);
  EXPECT_NEAR(stressed.emission_ev, 1.1025, 1e-12);

  // ΔE = 0.4 eV: ε12 = 4.4² / 16
  const auto relaxed = barrier(defect_of(1), 0.0, kToxP);
  EXPECT_NEAR(relaxed.capture_ev, 1.21, 1e-12);
  EXPECT_NEAR(relaxed.emission_ev, 0.81, 1e-12);
}

TEST(AgingBarrier, CurvatureAboveOneByHand) {
  // R = 1.5, ΔE = 0: 1.25·x² + 2x - 1 = 0 has x = 0.4, so ε12 = 2.25 · 2.5 · 0.16 = 0.9 eV
  const auto energies = barrier(defect_of(3), 1.2, kToxP);
  EXPECT_NEAR(energies.capture_ev, 0.9, 1e-12);
  EXPECT_NEAR(energies.emission_ev, 0.9, 1e-12);
}

TEST(AgingBarrier, CurvatureBelowOneByHand) {
  // R = 0.5, ΔE = 0: -0.75·x² + 2x - 1 = 0 has x = 2/3 nearest the origin (the other root is 2),
  // so ε12 = 0.25 · 7.2 · 4/9 = 0.8 eV
  const auto energies = barrier(defect_of(4), 1.2, kToxN);
  EXPECT_NEAR(energies.capture_ev, 0.8, 1e-12);
  EXPECT_NEAR(energies.emission_ev, 0.8, 1e-12);
}

TEST(AgingBarrier, RefusesParabolasThatDoNotMeet) {
  // R = 0.5 and S = 3 eV: the discriminant 0.25 - 0.25·ΔE is negative above ΔE = 1 eV
  Defect defect = unit_curvature(1.0 - 1e-6, 3.0);
  defect.id = 17;
  defect.curvature_ratio = 0.5;
  EXPECT_NO_THROW(barrier(defect, 0.0, kToxP));

  defect.trap_level_ev = 1.0 + 1e-6;
  try {
    barrier(defect, 0.0, kToxP);
    FAIL() << "no error";
  } catch (const Error& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("defect 17"), std::string::npos) << message;
    EXPECT_NE(message.find("u = 0 V"), std::string::npos) << message;
  }
}

// times

TEST(AgingTimes, ByHandAtStressAndRecovery) {
  struct Case {
    int id;
    double u, capture_ev, emission_ev;
  };
  // defect 2: ΔE = 0.1 - 0.25·u, S = 3 eV
  const Case cases[] = {{1, 1.2, 0.9025, 1.1025},
                        {1, 0.0, 1.21, 0.81},
                        {2, 1.2, 2.8 * 2.8 / 12, 2.8 * 2.8 / 12 + 0.2},
                        {2, 0.0, 3.1 * 3.1 / 12, 3.1 * 3.1 / 12 - 0.1}};
  for (const auto& c : cases) {
    SCOPED_TRACE("defect " + std::to_string(c.id) + " at " + std::to_string(c.u) + " V");
    const auto got = times(defect_of(c.id), c.u, 25, kToxP, 1e-13);
    const double tau_c = 1e-13 * std::exp(c.capture_ev / kT25);
    const double tau_e = 1e-13 * std::exp(c.emission_ev / kT25);
    EXPECT_NEAR(got.tau_c_s, tau_c, 1e-10 * tau_c);
    EXPECT_NEAR(got.tau_e_s, tau_e, 1e-10 * tau_e);
  }

  // defect 1 under stress: tau_c is about 3 minutes and tau_e about 5 days
  const auto stressed = times(defect_of(1), 1.2, 25, kToxP, 1e-13);
  EXPECT_NEAR(stressed.tau_c_s, 181, 1);
  EXPECT_NEAR(stressed.tau_e_s, 4.33e5, 0.01e5);
}

TEST(AgingTimes, HotterIsFaster) {
  const auto cool = times(defect_of(1), 1.2, 25, kToxP, 1e-13);
  const auto hot = times(defect_of(1), 1.2, 85, kToxP, 1e-13);
  const double kt85 = kBoltzmannEv * (85 + kZeroCelsius);
  EXPECT_NEAR(std::log(hot.tau_c_s / 1e-13), 0.9025 / kt85, 1e-9);
  EXPECT_LT(hot.tau_c_s, cool.tau_c_s / 100);
}

TEST(AgingTimes, RefusesNonPhysicalInputs) {
  const auto defect = defect_of(1);
  EXPECT_THROW(times(defect, 1.2, -273.15, kToxP, 1e-13), Error);
  EXPECT_NO_THROW(times(defect, 1.2, -273.0, kToxP, 1e-13));
  EXPECT_THROW(times(defect, 1.2, 25, 0.0, 1e-13), Error);
  EXPECT_THROW(times(defect, 1.2, 25, kToxP, 0.0), Error);
}

}  // namespace
}  // namespace fl::aging
