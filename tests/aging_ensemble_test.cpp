#include "aging/ensemble.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fl::aging {
namespace {

namespace fs = std::filesystem;

const fs::path kCases = fs::path(FL_SOURCE_DIR) / "tests/cases";
const fs::path kSmall = kCases / "ens_small.csv";
constexpr int kHeaderLine = 5;   // of ens_small.csv
constexpr int kFirstRow = 6;

std::vector<std::string> lines_of(const fs::path& file) {
  std::ifstream in(file);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

// ens_small.csv with one line replaced, or removed when the replacement is empty
fs::path edited(int line, const std::string& replacement) {
  auto lines = lines_of(kSmall);
  const fs::path folder = fs::path(FL_BINARY_DIR) / "aging_cases";
  fs::create_directories(folder);
  const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
  const fs::path file = folder / (std::string(test->name()) + ".csv");
  std::ofstream out(file);
  for (int i = 1; i <= static_cast<int>(lines.size()); ++i) {
    if (i != line)
      out << lines[i - 1] << "\n";
    else if (!replacement.empty())
      out << replacement << "\n";
  }
  return file;
}

std::string error_of(const fs::path& file) {
  try {
    read_ensemble(file);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

void expect_refused(const fs::path& file, int line, const std::string& part) {
  const auto message = error_of(file);
  const auto where = file.string() + ":" + std::to_string(line) + ": ";
  EXPECT_EQ(message.rfind(where, 0), 0u) << message;
  EXPECT_NE(message.find(part), std::string::npos) << message;
}

// reading

TEST(AgingEnsemble, ReadsTheSmallEnsemble) {
  const auto ensemble = read_ensemble(kSmall);
  EXPECT_EQ(ensemble.file, kSmall);
  EXPECT_DOUBLE_EQ(ensemble.tau0_s, 1e-13);
  ASSERT_EQ(ensemble.defects.size(), 6u);
  const auto& third = ensemble.defects[2];
  EXPECT_EQ(third.id, 3);
  EXPECT_EQ(third.kind, Kind::Pmos);
  EXPECT_DOUBLE_EQ(third.depth_nm, 0.9852);
  EXPECT_DOUBLE_EQ(third.trap_level_ev, 0.6);
  EXPECT_DOUBLE_EQ(third.relaxation_ev, 2.5);
  EXPECT_DOUBLE_EQ(third.curvature_ratio, 1.5);
  EXPECT_DOUBLE_EQ(third.shift_mv, 0.5);
}

TEST(AgingEnsemble, SplitsByKindInFileOrder) {
  const auto ensemble = read_ensemble(kSmall);
  const auto nmos = ensemble.of(Kind::Nmos);
  ASSERT_EQ(nmos.size(), 3u);
  EXPECT_EQ(nmos[0].id, 4);
  EXPECT_EQ(nmos[2].id, 6);
  EXPECT_EQ(ensemble.of(Kind::Pmos).size(), 3u);
  EXPECT_EQ(kind_name(Kind::Nmos), "nmos");
  EXPECT_EQ(kind_name(Kind::Pmos), "pmos");
}

TEST(AgingEnsemble, ColumnsInAnyOrder) {
  const auto file = edited(kHeaderLine, "id,device,depth_nm,trap_level_ev,relaxation_ev,shift_mv,curvature_ratio");
  const auto ensemble = read_ensemble(file);
  EXPECT_DOUBLE_EQ(ensemble.defects[2].curvature_ratio, 0.5);
  EXPECT_DOUBLE_EQ(ensemble.defects[2].shift_mv, 1.5);
}

TEST(AgingEnsemble, NbtiEnsembleNamesItsGenerator) {
  const auto lines = lines_of(kCases / "ens_nbti.csv");
  ASSERT_FALSE(lines.empty());
  EXPECT_EQ(lines[0].rfind("# written by tools/make_ensemble.py --seed ", 0), 0u) << lines[0];
  const auto ensemble = read_ensemble(kCases / "ens_nbti.csv");
  EXPECT_EQ(ensemble.of(Kind::Pmos).size(), 400u);
  EXPECT_EQ(ensemble.of(Kind::Nmos).size(), 400u);
}

// refusals

TEST(AgingEnsemble, RefusesMissingFile) {
  const auto file = kCases / "no_such_ensemble.csv";
  EXPECT_EQ(error_of(file).rfind(file.string() + ": cannot open", 0), 0u) << error_of(file);
}

TEST(AgingEnsemble, RefusesMissingTau0) {
  expect_refused(edited(kHeaderLine - 1, ""), kHeaderLine - 1, "tau0_s");
}

TEST(AgingEnsemble, RefusesTau0OfZero) {
  expect_refused(edited(kHeaderLine - 1, "# tau0_s = 0"), kHeaderLine - 1, "tau0_s");
  EXPECT_NO_THROW(read_ensemble(edited(kHeaderLine - 1, "# tau0_s = 1e-300")));
}

TEST(AgingEnsemble, RefusesMissingColumn) {
  expect_refused(edited(kHeaderLine, "id,device,depth_nm,trap_level_ev,relaxation_ev,curvature_ratio"), kHeaderLine,
                 "missing column 'shift_mv'");
}

TEST(AgingEnsemble, RefusesShortRow) {
  expect_refused(edited(kFirstRow, "1,pmos,0.9852,0.4,4.0,1"), kFirstRow, "6 fields");
}

TEST(AgingEnsemble, RefusesGarbledNumber) {
  expect_refused(edited(kFirstRow, "1,pmos,0.9852,0.4x,4.0,1,1.0"), kFirstRow, "trap_level_ev '0.4x'");
  expect_refused(edited(kFirstRow, "1,pmos,0.9852,0.4,,1,1.0"), kFirstRow, "relaxation_ev ''");
  expect_refused(edited(kFirstRow, "1,pmos,0.9852,0.4,4.0,nan,1.0"), kFirstRow, "curvature_ratio 'nan'");
  expect_refused(edited(kFirstRow, "one,pmos,0.9852,0.4,4.0,1,1.0"), kFirstRow, "id 'one'");
}

TEST(AgingEnsemble, RefusesUnknownDevice) {
  expect_refused(edited(kFirstRow, "1,pfet,0.9852,0.4,4.0,1,1.0"), kFirstRow, "unknown device 'pfet'");
}

TEST(AgingEnsemble, RefusesCurvatureRatioOfZero) {
  expect_refused(edited(kFirstRow, "1,pmos,0.9852,0.4,4.0,0,1.0"), kFirstRow, "curvature_ratio");
  EXPECT_NO_THROW(read_ensemble(edited(kFirstRow, "1,pmos,0.9852,0.4,4.0,1e-9,1.0")));
}

TEST(AgingEnsemble, RefusesRelaxationOfZero) {
  expect_refused(edited(kFirstRow, "1,pmos,0.9852,0.4,0,1,1.0"), kFirstRow, "relaxation_ev");
  EXPECT_NO_THROW(read_ensemble(edited(kFirstRow, "1,pmos,0.9852,0.4,1e-9,1,1.0")));
}

TEST(AgingEnsemble, RefusesNegativeDepth) {
  expect_refused(edited(kFirstRow, "1,pmos,-1e-9,0.4,4.0,1,1.0"), kFirstRow, "depth_nm");
  EXPECT_NO_THROW(read_ensemble(edited(kFirstRow, "1,pmos,0,0.4,4.0,1,1.0")));
}

TEST(AgingEnsemble, RefusesRepeatedId) {
  expect_refused(edited(kFirstRow + 1, "1,pmos,0.4926,0.1,3.0,1,2.0"), kFirstRow + 1, "id 1 given twice");
}

}  // namespace
}  // namespace fl::aging
