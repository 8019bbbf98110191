#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gmock/gmock.h>
#include <gtest/gtest.h>

#include "spice/cache.hpp"
#include "spice/digest.hpp"
#include "spice/session.hpp"
#include "spice_support.hpp"

using namespace fl::spice;
using namespace fl::spice::test_support;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) {
  fs::path folder = fs::path(FL_BINARY_DIR) / "test-run" / ("cache-" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

WorkerOptions options_in(const fs::path& folder) {
  auto options = worker_options("cache");
  options.run_root = folder / "run";
  options.cache_dir = folder / "cache";
  return options;
}

// written under another name and renamed, as the project's tools write their outputs
void write_file(const fs::path& file, const std::string& text) {
  fs::path temporary = file;
  temporary += ".new";
  std::ofstream(temporary) << text;
  fs::rename(temporary, file);
}

Point tran(std::map<std::string, double> params = {}) {
  Point point;
  point.params = std::move(params);
  point.tstop = 5e-10;
  point.tmax = 5e-12;
  return point;
}

const nlohmann::json kDescription = {{"kind", "final value"}, {"vector", "out"}};

nlohmann::json final_value(const Waveform& waveform) { return {{"out", waveform.at("out").back()}}; }

std::string include_deck(const fs::path& include) {
  return "* rc whose capacitor is in an include file\n"
         "V1 in 0 pwl(0 0 10p 1)\n"
         "R1 in out 1k\n"
         ".include " + include.string() + "\n"
         ".save v(out)\n"
         ".end\n";
}

std::vector<fs::path> logs(const fs::path& folder) {
  std::vector<fs::path> found;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.path().extension() == ".jsonl") found.push_back(entry.path());
  return found;
}

bool contains(const std::vector<fs::path>& files, const std::string& name) {
  return std::any_of(files.begin(), files.end(), [&](const fs::path& file) { return file.filename() == name; });
}

}  // namespace

TEST(SpiceCache, SameDeckPointAndDescriptionIsAHit) {
  fs::path folder = scratch("hit");
  Session session(options_in(folder));
  session.load(case_deck("rc.sp"));
  int measured = 0;
  auto measure = [&](const Waveform& waveform) {
    ++measured;
    return final_value(waveform);
  };
  nlohmann::json first = session.measure(tran(), kDescription, measure);
  nlohmann::json second = session.measure(tran(), kDescription, measure);
  EXPECT_EQ(first, second);
  EXPECT_EQ(measured, 1);
  EXPECT_EQ(session.counts().runs, 1);
  EXPECT_EQ(session.counts().cache_hits, 1);

  // another point and another description are misses
  session.measure(tran({{"cval", 2e-12}}), kDescription, measure);
  session.measure(tran(), {{"kind", "final value"}, {"vector", "x1.mid"}}, measure);
  EXPECT_EQ(measured, 3);
  EXPECT_EQ(session.counts().cache_hits, 1);

  // one file of this process holds a line per result: the measured JSON under its key
  std::string key = session.cache_key(tran(), kDescription);
  auto files = logs(folder / "cache");
  ASSERT_EQ(files.size(), 1u);
  std::ifstream stream(files.front());
  std::string line;
  ASSERT_TRUE(std::getline(stream, line));
  EXPECT_EQ(nlohmann::json::parse(line), (nlohmann::json{{"key", key}, {"result", first}}));
  int lines = 1;
  while (std::getline(stream, line)) ++lines;
  EXPECT_EQ(lines, 3);

  // a second cache on the folder in this process shares them
  ResultCache again(folder / "cache");
  EXPECT_EQ(again.find(key), first);
}

TEST(SpiceCache, ChangedIncludeContentIsAMiss) {
  fs::path folder = scratch("include");
  fs::path include = folder / "load.inc";
  write_file(include, "C1 out 0 1p\n");
  std::string deck = include_deck(include);

  Session session(options_in(folder));
  session.load(deck);
  nlohmann::json one_pico = session.measure(tran(), kDescription, final_value);

  write_file(include, "C1 out 0 2p\n");
  session.load(deck);
  nlohmann::json two_pico = session.measure(tran(), kDescription, final_value);
  EXPECT_EQ(session.counts().runs, 2);
  EXPECT_EQ(session.counts().cache_hits, 0);
  EXPECT_GT(one_pico["out"].get<double>(), two_pico["out"].get<double>());

  // the key follows content, not time stamps: the first content again is a hit
  write_file(include, "C1 out 0 1p\n");
  session.load(deck);
  EXPECT_EQ(session.measure(tran(), kDescription, final_value), one_pico);
  EXPECT_EQ(session.counts().cache_hits, 1);
}

TEST(SpiceCache, ChangedMeasurementVersionIsAMiss) {
  fs::path folder = scratch("version");
  auto options = options_in(folder);
  {
    Session session(options);
    session.load(case_deck("rc.sp"));
    session.measure(tran(), kDescription, final_value);
  }
  options.measurement_version = 2;
  Session session(options);
  session.load(case_deck("rc.sp"));
  session.measure(tran(), kDescription, final_value);
  EXPECT_EQ(session.counts().runs, 1);
  EXPECT_EQ(session.counts().cache_hits, 0);

  options.measurement_version = 1;
  Session again(options);
  again.load(case_deck("rc.sp"));
  again.measure(tran(), kDescription, final_value);
  EXPECT_EQ(again.counts().cache_hits, 1);
}

TEST(SpiceCache, GarbledLineFailsNamingTheFileAndLine) {
  int round = 0;
  for (std::string text : {std::string("{\"key\": \"abc\", \"resu"), std::string("{\"key\": \"0123456789abcdef\"}"),
                           std::string("{\"key\": \"not hex at all\", \"result\": 1}"), std::string("[1, 2]"),
                           std::string("")}) {
    fs::path folder = scratch("garbled-" + std::to_string(++round));
    fs::path file = folder / "cache" / "results-1-1.jsonl";
    fs::create_directories(file.parent_path());
    std::ofstream(file) << "{\"key\": \"0123456789abcdef\", \"result\": 1}\n" << text << "\n";
    Session session(options_in(folder));
    session.load(case_deck("rc.sp"));
    try {
      session.measure(tran(), kDescription, final_value);
      ADD_FAILURE() << "garbled line '" << text << "' was read";
    } catch (const CacheError& error) {
      EXPECT_THAT(error.what(), testing::HasSubstr(file.string() + ":2"));
    }
    EXPECT_EQ(session.counts().cache_hits, 0);
    EXPECT_EQ(session.counts().runs, 0);
  }
}

TEST(SpiceCache, MissingIncludeFailsTheKeyNamingTheFile) {
  fs::path folder = scratch("missing");
  Session session(options_in(folder));
  session.load(include_deck(folder / "absent.inc"));
  try {
    session.measure(tran(), kDescription, final_value);
    FAIL() << "no exception";
  } catch (const SimulationError& error) {
    EXPECT_THAT(error.what(), testing::HasSubstr((folder / "absent.inc").string()));
  }
  EXPECT_EQ(session.counts().runs, 0);
}

TEST(SpiceCache, KitDeckReadsOnlyTheNamedLibrarySection) {
  IncludeContext context{{kit() / "libs.tech/ngspice/models", kit() / "libs.ref/sg13g2_stdcell/spice"},
                         kit() / "libs.tech/ngspice/.spiceinit", pdk_root(), "ihp-sg13g2"};
  auto files = included_files(case_deck("inverter.sp"), context);
  EXPECT_TRUE(contains(files, "cornerMOSlv.lib"));
  EXPECT_TRUE(contains(files, "sg13g2_moslv_mod.lib"));
  EXPECT_TRUE(contains(files, "sg13g2_moslv_parm.lib"));
  EXPECT_TRUE(contains(files, "sg13g2_stdcell.spice"));
  EXPECT_TRUE(contains(files, ".spiceinit"));
  EXPECT_TRUE(contains(files, "psp103.osdi"));
  EXPECT_TRUE(contains(files, "psp103_nqs.osdi"));
  EXPECT_TRUE(contains(files, "r3_cmc.osdi"));
  EXPECT_TRUE(contains(files, "mosvar.osdi"));
  EXPECT_FALSE(contains(files, "sg13g2_moslv_mismatch.lib"));
  EXPECT_FALSE(contains(files, "sg13g2_moslv_stat.lib"));
  EXPECT_EQ(files.size(), 9u);
}

TEST(SpiceCache, LibrarySectionsAndLookupFolders) {
  fs::path folder = scratch("sections");
  fs::create_directories(folder / "models" / "sub");
  fs::create_directories(folder / "path");
  write_file(folder / "models" / "corners.lib",
             "* corners\n.LIB fast\n.include sub/fast.inc\n.ENDL fast\n.lib slow\n.include \"slow.inc\"\n.endl slow\n");
  write_file(folder / "models" / "sub" / "fast.inc", "* fast\n");
  write_file(folder / "path" / "slow.inc", "* slow\n");
  IncludeContext context{{folder / "path"}, {}, pdk_root(), "ihp-sg13g2"};

  auto fast = included_files("* deck\n.lib " + (folder / "models/corners.lib").string() + " FAST\n.end\n", context);
  EXPECT_EQ(fast, (std::vector<fs::path>{folder / "models/corners.lib", folder / "models/sub/fast.inc"}));
  auto slow = included_files("* deck\n.lib '" + (folder / "models/corners.lib").string() + "' slow\n.end\n", context);
  EXPECT_EQ(slow, (std::vector<fs::path>{folder / "models/corners.lib", folder / "path/slow.inc"}));
  EXPECT_NE(include_digest("* a\n.lib " + (folder / "models/corners.lib").string() + " fast\n", context),
            include_digest("* a\n.lib " + (folder / "models/corners.lib").string() + " slow\n", context));

  // a missing file in the section that is not read does not matter; in the one that is, it does
  fs::remove(folder / "path" / "slow.inc");
  EXPECT_NO_THROW(included_files("* deck\n.lib " + (folder / "models/corners.lib").string() + " fast\n", context));
  try {
    included_files("* deck\n.lib " + (folder / "models/corners.lib").string() + " slow\n", context);
    FAIL() << "no exception";
  } catch (const SimulationError& error) {
    EXPECT_THAT(error.what(), testing::HasSubstr("'slow.inc'"));
    EXPECT_THAT(error.what(), testing::HasSubstr("corners.lib:6"));
  }
}

TEST(SpiceCache, DeckTitleIsNotAStatement) {
  IncludeContext context{{}, {}, pdk_root(), "ihp-sg13g2"};
  EXPECT_TRUE(included_files(".include /no/such/file\nR1 a 0 1k\n", context).empty());
  EXPECT_THROW(included_files("* title\n.include /no/such/file\n", context), SimulationError);
}

TEST(SpiceCache, OsdiLinesExpandTheKitVariables) {
  fs::path folder = scratch("osdi");
  fs::create_directories(folder / "ihp-sg13g2" / "osdi");
  write_file(folder / "ihp-sg13g2" / "osdi" / "model.osdi", "binary");
  write_file(folder / ".spiceinit", "* init\nosdi '$PDK_ROOT/${PDK}/osdi/model.osdi'\n");
  IncludeContext context{{}, folder / ".spiceinit", folder.string(), "ihp-sg13g2"};
  EXPECT_EQ(included_files("* deck\n", context),
            (std::vector<fs::path>{folder / ".spiceinit", folder / "ihp-sg13g2/osdi/model.osdi"}));

  context.pdk = "nokit";
  EXPECT_THROW(included_files("* deck\n", context), SimulationError);
}

TEST(SpiceCache, Sha256OfKnownText) {
  EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}
