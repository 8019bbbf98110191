#include "aging/lut_study.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

namespace fl::aging {
namespace {

namespace fs = std::filesystem;

const fs::path kCases = fs::path(FL_SOURCE_DIR) / "tests/cases";
constexpr double kToxP = 1.9704;

TEST(AgingLutStudy, ErrorFallsWithTableSize) {
  LutStudyOptions options;
  options.sizes = {8, 32, 128};
  options.reference_size = 2048;
  options.builds = 1;
  const auto points = lut_study(read_ensemble(kCases / "ens_nbti.csv"), kToxP, options);
  ASSERT_EQ(points.size(), 4u);
  EXPECT_EQ(points[0].size, 8);
  EXPECT_EQ(points[3].size, 2048);
  EXPECT_EQ(points[3].rel_rms, 0);
  EXPECT_GT(points[0].rel_rms, points[1].rel_rms);
  EXPECT_GT(points[1].rel_rms, points[2].rel_rms);
  EXPECT_GT(points[2].rel_rms, 0);
  for (const auto& point : points) EXPECT_GT(point.build_s, 0);

  const auto report = lut_report(points, options);
  EXPECT_NE(report.find("reference"), std::string::npos) << report;
  EXPECT_NE(report.find("pmos"), std::string::npos) << report;
}

TEST(AgingLutStudy, RefusesKindWithoutDefects) {
  auto ensemble = read_ensemble(kCases / "ens_small.csv");
  ensemble.defects = ensemble.of(Kind::Nmos);
  EXPECT_THROW(lut_study(ensemble, kToxP), Error);
}

TEST(AgingUpdateSpeed, CountsEveryDefectOfEveryStep) {
  SpeedOptions options;
  options.steps = 1000;
  const auto speed = update_speed(read_ensemble(kCases / "ens_nbti.csv"), kToxP, options);
  EXPECT_EQ(speed.defects, 400);
  EXPECT_EQ(speed.updates, 400LL * 1000);
  EXPECT_GT(speed.per_second(), 0);
  EXPECT_NE(speed_report(speed).find("400000 defect updates"), std::string::npos) << speed_report(speed);
}

}  // namespace
}  // namespace fl::aging
