#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>

#include <gtest/gtest.h>

#include "command_support.hpp"

namespace fs = std::filesystem;

namespace {

using fl::test::Outcome;

Outcome run(const std::string& arguments) {
  return fl::test::run_command(std::string(FL_BINARY_DIR) + "/forecastlib " + arguments + " 2>&1");
}

// a project folder with the real kits/, cells/ and decks/, one file of which the test spoils
fs::path project(const std::string& name) {
  fs::path root = fs::path(FL_BINARY_DIR) / "test-run" / ("cli-" + name);
  fs::remove_all(root);
  fs::create_directories(root);
  for (const char* folder : {"kits", "cells", "decks"})
    fs::copy(fs::path(FL_SOURCE_DIR) / folder, root / folder, fs::copy_options::recursive);
  return root;
}

void replace_in(const fs::path& file, const std::string& from, const std::string& to) {
  std::ifstream in(file);
  std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
  auto at = text.find(from);
  ASSERT_NE(at, std::string::npos) << file;
  text.replace(at, from.size(), to);
  std::ofstream(file) << text;
}

std::string char_command(const fs::path& root, const std::string& kit = "ihp-sg13g2") {
  return "--root " + root.string() + " char --kit " + kit + " --corner tt --cells sg13g2_dlhrq_1 --out " +
         (root / "out").string() + " --jobs 1";
}

bool nothing_written(const fs::path& root) { return !fs::exists(root / "out"); }

}  // namespace

TEST(CharCommand, UnknownKitIsRefusedWithTheKnownOnes) {
  auto root = project("nokit");
  auto outcome = run(char_command(root, "nokit"));
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("unknown kit 'nokit'"), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("ihp-sg13g2"), std::string::npos) << outcome.output;
  EXPECT_TRUE(nothing_written(root));
}

TEST(CharCommand, GarbledKitFileNamesFileAndLine) {
  auto root = project("garbled-kit");
  replace_in(root / "kits/ihp-sg13g2.toml", "vdd = 1.20", "vdd = = 1.20");
  auto outcome = run(char_command(root));
  EXPECT_NE(outcome.status, 0);
  EXPECT_TRUE(std::regex_search(outcome.output, std::regex("ihp-sg13g2\\.toml:[0-9]+:"))) << outcome.output;
  EXPECT_TRUE(nothing_written(root));
}

TEST(CharCommand, MissingKitKeyIsNamed) {
  auto root = project("missing-key");
  replace_in(root / "kits/ihp-sg13g2.toml", "power_pin = \"VDD\"", "");
  auto outcome = run(char_command(root));
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("power_pin"), std::string::npos) << outcome.output;
  EXPECT_TRUE(nothing_written(root));
}

TEST(CharCommand, GarbledSkeletonNamesFileAndLine) {
  auto root = project("garbled-skeleton");
  replace_in(root / "cells/ihp-sg13g2/sg13g2_dlhrq_1.lib", "data_in : \"D\";", "data_in : \"D\"");
  auto outcome = run(char_command(root));
  EXPECT_NE(outcome.status, 0);
  EXPECT_TRUE(std::regex_search(outcome.output, std::regex("sg13g2_dlhrq_1\\.lib:[0-9]+:"))) << outcome.output;
  EXPECT_TRUE(nothing_written(root));
}

TEST(CharCommand, MissingSkeletonIsNamed) {
  auto root = project("missing-skeleton");
  fs::remove(root / "cells/ihp-sg13g2/sg13g2_dlhrq_1.lib");
  auto outcome = run(char_command(root));
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("sg13g2_dlhrq_1.lib"), std::string::npos) << outcome.output;
  EXPECT_TRUE(nothing_written(root));
}

// the kit's Liberty header comes through the kit description; a copy with a garbled header
// line must stop the command before anything is simulated or written
TEST(CharCommand, GarbledLibertyHeaderNamesFileAndLine) {
  auto root = project("garbled-header");
  fs::path kit_root = root / "kit-copy";
  fs::path source = fs::path(std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "/opt/pdk") / "ihp-sg13g2";
  fs::create_directories(kit_root / "libs.ref/sg13g2_stdcell/lib");
  fs::copy(source / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
           kit_root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
  replace_in(kit_root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib", "time_unit : \"1ns\";",
             "time_unit : \"1ns\"");
  // an absolute path in the kit description stands on its own
  replace_in(root / "kits/ihp-sg13g2.toml", "liberty = \"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib\"",
             "liberty = \"" + (kit_root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib").string() + "\"");
  auto outcome = run(char_command(root));
  EXPECT_NE(outcome.status, 0);
  EXPECT_TRUE(std::regex_search(outcome.output, std::regex("sg13g2_stdcell_typ_1p20V_25C\\.lib:[0-9]+:")))
      << outcome.output;
  EXPECT_TRUE(nothing_written(root));
}

namespace {

// a dvth.json for one latch, every transistor shifted by `volts`, written with the project's writer
fs::path latch_dvth(const fs::path& folder, double volts) {
  std::string text = "{\"kit\":\"ihp-sg13g2\",\"corner\":\"tt\",\"aged_corner\":\"tt_aged\","
                     "\"profile\":{\"file\":\"p\",\"sha256\":\"0\"},\"ensemble\":{\"file\":\"e\",\"sha256\":\"0\"},"
                     "\"table_size\":256,\"segments\":[\"idle\"],\"cells\":{\"sg13g2_dlhrq_1\":{\"stored\":\"0\","
                     "\"transistors\":{";
  const char* names[] = {"XN0", "XN1", "XN2", "XN3", "XN4", "XN5", "XN6", "XN7", "XN8", "XN9",
                         "XP0", "XP1", "XP2", "XP3", "XP4", "XP5", "XP6", "XP7", "XP8", "XP9"};
  bool first = true;
  for (const char* name : names) {
    std::string kind = name[1] == 'N' ? "nmos" : "pmos";
    text += std::string(first ? "" : ",") + "\"" + name + "\":{\"kind\":\"" + kind + "\",\"shift_v\":" +
            std::to_string(volts) + ",\"segment_shifts_v\":[" + std::to_string(volts) + "]}";
    first = false;
  }
  text += "}}}}\n";
  fs::path file = folder / ("dvth-" + std::to_string(volts) + ".json");
  std::ofstream(file) << text;
  return file;
}

}  // namespace

TEST(CharCommand, AgedRunRefusesToOverwriteAFreshLibrary) {
  auto root = project("aged-overwrite");
  fs::create_directories(root / "out");
  std::ofstream(root / "out/sg13g2_dlhrq_1.lib") << "/*\n  ageing: fresh\n*/\nlibrary (x) {\n}\n";
  auto dvth = latch_dvth(root, 0.01);
  auto outcome = run("--root " + root.string() + " char --kit ihp-sg13g2 --corner tt --cells sg13g2_dlhrq_1 --out " +
                     (root / "out").string() + " --dvth " + dvth.string() + " --jobs 1");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("ageing fresh"), std::string::npos) << outcome.output;
  EXPECT_NE(outcome.output.find("--force"), std::string::npos) << outcome.output;
}

TEST(CharCommand, AgedRunRefusesALibraryOfOtherShifts) {
  auto root = project("aged-other");
  fs::create_directories(root / "out");
  std::ofstream(root / "out/sg13g2_dlhrq_1.lib") << "/*\n  ageing: dvth.json sha256 0123\n*/\nlibrary (x) {\n}\n";
  auto dvth = latch_dvth(root, 0.01);
  auto outcome = run("--root " + root.string() + " char --kit ihp-sg13g2 --corner tt --cells sg13g2_dlhrq_1 --out " +
                     (root / "out").string() + " --dvth " + dvth.string() + " --jobs 1");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("sha256 0123"), std::string::npos) << outcome.output;
}

TEST(CharCommand, FreshRunRefusesToOverwriteAnAgedLibrary) {
  auto root = project("fresh-over-aged");
  fs::create_directories(root / "out");
  std::ofstream(root / "out/sg13g2_dlhrq_1.lib") << "/*\n  ageing: dvth.json sha256 0123\n*/\nlibrary (x) {\n}\n";
  auto outcome = run("--root " + root.string() + " char --kit ihp-sg13g2 --corner tt --cells sg13g2_dlhrq_1 --out " +
                     (root / "out").string() + " --jobs 1");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("not fresh"), std::string::npos) << outcome.output;
}

TEST(CharCommand, DvthForAnotherCornerIsRefused) {
  auto root = project("aged-corner");
  auto dvth = latch_dvth(root, 0.01);
  auto outcome = run("--root " + root.string() + " char --kit ihp-sg13g2 --corner ss --cells sg13g2_dlhrq_1 --out " +
                     (root / "out").string() + " --dvth " + dvth.string() + " --jobs 1");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("not ihp-sg13g2 at ss"), std::string::npos) << outcome.output;
}

TEST(CharCommand, GarbledDvthIsRefused) {
  auto root = project("aged-garbled");
  std::ofstream(root / "dvth.json") << "{\"kit\": \"ihp-sg13g2\", \"corner\": ";
  auto outcome = run("--root " + root.string() + " char --kit ihp-sg13g2 --corner tt --cells sg13g2_dlhrq_1 --out " +
                     (root / "out").string() + " --dvth " + (root / "dvth.json").string() + " --jobs 1");
  EXPECT_NE(outcome.status, 0);
  EXPECT_NE(outcome.output.find("dvth.json"), std::string::npos) << outcome.output;
}
