#include "aging/tables.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <limits>
#include <string>

#include "aging/rates.hpp"

namespace fl::aging {
namespace {

namespace fs = std::filesystem;

const fs::path kCases = fs::path(FL_SOURCE_DIR) / "tests/cases";
constexpr double kToxP = 1.9704;
constexpr double kMin = -1.5;
constexpr double kMax = 1.5;

// With 256 entries on ens_nbti.csv (pMOS, 25 C, -1.5 to 1.5 V) the worst error in ln tau was
// 1.07e-4 in the first interval and 0.96e-4 in the last. Interpolating tau itself linearly misses
// by 1.5e-2 and 0.96e-2 at the same biases.
constexpr double kLogBound = 2e-4;

TimeTable nbti_table(int size = 256) {
  const auto ensemble = read_ensemble(kCases / "ens_nbti.csv");
  return TimeTable(ensemble.of(Kind::Pmos), kToxP, ensemble.tau0_s, 25, kMin, kMax, size);
}

struct Errors {
  double log = 0;      // worst |ln tau| error of the table look-up
  double linear = 0;   // the same for tau interpolated linearly between the two entries
};

Errors interval_errors(const TimeTable& table, int below) {
  Errors worst;
  std::vector<double> ln_tau_c, ln_tau_e;
  for (double weight : {0.1, 0.25, 0.5, 0.75, 0.9}) {
    const double u = table.bias(below) + weight * (table.bias(below + 1) - table.bias(below));
    table.lookup(u, ln_tau_c, ln_tau_e);
    for (std::size_t i = 0; i < table.defects().size(); ++i) {
      const auto direct = log_times(table.defects()[i], u, table.temp_c(), table.tox_nm(), table.tau0_s());
      const auto linear = [&](double low, double high) {
        return std::log((1 - weight) * std::exp(low) + weight * std::exp(high));
      };
      worst.log =
          std::max({worst.log, std::abs(ln_tau_c[i] - direct.ln_tau_c), std::abs(ln_tau_e[i] - direct.ln_tau_e)});
      worst.linear = std::max(
          {worst.linear,
           std::abs(linear(table.ln_tau_c(below, i), table.ln_tau_c(below + 1, i)) - direct.ln_tau_c),
           std::abs(linear(table.ln_tau_e(below, i), table.ln_tau_e(below + 1, i)) - direct.ln_tau_e)});
    }
  }
  return worst;
}

std::string error_of(const TimeTable& table, double u) {
  std::vector<double> ln_tau_c, ln_tau_e;
  try {
    table.lookup(u, ln_tau_c, ln_tau_e);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// layout

TEST(AgingTimeTable, VoltageMajorEntries) {
  const auto ensemble = read_ensemble(kCases / "ens_small.csv");
  const TimeTable table(ensemble.of(Kind::Pmos), kToxP, ensemble.tau0_s, 25, 0.0, 1.2, 5);
  EXPECT_EQ(table.size(), 5);
  EXPECT_EQ(table.bias(0), 0.0);
  EXPECT_EQ(table.bias(4), 1.2);
  for (int entry = 0; entry < table.size(); ++entry)
    for (std::size_t i = 0; i < table.defects().size(); ++i) {
      const auto direct = log_times(table.defects()[i], table.bias(entry), 25, kToxP, 1e-13);
      EXPECT_DOUBLE_EQ(table.ln_tau_c(entry, i), direct.ln_tau_c);
      EXPECT_DOUBLE_EQ(table.ln_tau_e(entry, i), direct.ln_tau_e);
    }
}

TEST(AgingTimeTable, ExactOnTheGrid) {
  const auto table = nbti_table();
  std::vector<double> ln_tau_c, ln_tau_e;
  for (int entry : {0, 100, 255}) {
    table.lookup(table.bias(entry), ln_tau_c, ln_tau_e);
    for (std::size_t i = 0; i < table.defects().size(); ++i) {
      EXPECT_NEAR(ln_tau_c[i], table.ln_tau_c(entry, i), 1e-12);
      EXPECT_NEAR(ln_tau_e[i], table.ln_tau_e(entry, i), 1e-12);
    }
  }
}

// off-grid interpolation

TEST(AgingTimeTable, OffGridInTheFirstInterval) {
  const auto errors = interval_errors(nbti_table(), 0);
  std::cout << "first interval, 256 entries: ln tau error " << errors.log << ", linear in tau would give "
            << errors.linear << "\n";
  EXPECT_LT(errors.log, kLogBound);
  EXPECT_GT(errors.linear, 20 * errors.log);
}

TEST(AgingTimeTable, OffGridInTheLastInterval) {
  const auto table = nbti_table();
  const auto errors = interval_errors(table, table.size() - 2);
  std::cout << "last interval, 256 entries: ln tau error " << errors.log << ", linear in tau would give "
            << errors.linear << "\n";
  EXPECT_LT(errors.log, kLogBound);
  EXPECT_GT(errors.linear, 20 * errors.log);
}

// range

TEST(AgingTimeTable, RefusesBiasJustOutside) {
  const auto table = nbti_table(16);
  const std::string range = " V is outside the time table's range [-1.5, 1.5] V";
  EXPECT_EQ(error_of(table, kMin - 1e-9).rfind("bias -1.500000001" + range, 0), 0u) << error_of(table, kMin - 1e-9);
  EXPECT_EQ(error_of(table, kMax + 1e-9).rfind("bias 1.500000001" + range, 0), 0u) << error_of(table, kMax + 1e-9);
  EXPECT_NE(error_of(table, std::numeric_limits<double>::quiet_NaN()), "");
}

TEST(AgingTimeTable, AcceptsBiasJustInside) {
  const auto table = nbti_table(16);
  for (double u : {kMin, kMin + 1e-9, kMax - 1e-9, kMax}) EXPECT_EQ(error_of(table, u), "") << u;
}

TEST(AgingTimeTable, RefusesTooFewEntriesAndEmptyRange) {
  const auto defects = read_ensemble(kCases / "ens_small.csv").of(Kind::Pmos);
  EXPECT_THROW(TimeTable(defects, kToxP, 1e-13, 25, 0.0, 1.2, 1), Error);
  EXPECT_NO_THROW(TimeTable(defects, kToxP, 1e-13, 25, 0.0, 1.2, 2));
  EXPECT_THROW(TimeTable(defects, kToxP, 1e-13, 25, 1.2, 1.2, 16), Error);
}

TEST(AgingTimeTable, RefusesMixedKinds) {
  const auto defects = read_ensemble(kCases / "ens_small.csv").defects;
  EXPECT_THROW(TimeTable(defects, kToxP, 1e-13, 25, 0.0, 1.2, 16), Error);
}

}  // namespace
}  // namespace fl::aging
