#include "liberty/subset.hpp"

#include "characterize/provenance.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fl::liberty {
namespace {

namespace fs = std::filesystem;

const std::string two_cells_ageing = "dvth.json sha256 fedcba9876543210fedcba9876543210fedcba9876543210fedcba9876543210";

fs::path case_file(const std::string& name)
{
  return fs::path(FL_SOURCE_DIR) / "tests/cases/liberty" / name;
}

fs::path two_cells()
{
  return case_file("subset_two_cells.lib");
}

fs::path output(const std::string& name)
{
  const fs::path folder = fs::path(FL_BINARY_DIR) / "liberty_subset_test";
  fs::create_directories(folder);
  const fs::path path = folder / name;
  fs::remove(path);
  fs::remove(path.string() + ".tmp");
  return path;
}

std::string read_text(const fs::path& path)
{
  std::ifstream stream(path, std::ios::binary);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
  std::ofstream stream(path, std::ios::binary | std::ios::trunc);
  stream << text;
}

std::vector<std::string> names_of(const Group& library, const std::string& type)
{
  std::vector<std::string> names;
  for (const auto& child : library.children) {
    const auto* group = std::get_if<Group>(&child);
    if (group && group->type == type)
      names.push_back(group->names.at(0));
  }
  return names;
}

std::vector<std::string> template_names(const Group& library)
{
  std::vector<std::string> names;
  for (const auto& child : library.children) {
    const auto* group = std::get_if<Group>(&child);
    if (group && (group->type == "lu_table_template" || group->type == "power_lut_template"))
      names.push_back(group->names.at(0));
  }
  return names;
}

void remove_child(Group& parent, const std::string& type, const std::string& name)
{
  const auto before = parent.children.size();
  parent.children.erase(std::remove_if(parent.children.begin(), parent.children.end(),
                                       [&](const auto& child) {
                                         const auto* group = std::get_if<Group>(&child);
                                         return group && group->type == type && group->names.at(0) == name;
                                       }),
                        parent.children.end());
  ASSERT_EQ(parent.children.size(), before - 1) << type << " (" << name << ")";
}

// the ECSM group types, listed apart from the prefix rule of subset.cpp
const std::set<std::string> ecsm_types = {"ecsm_waveform", "ecsm_waveform_set", "ecsm_capacitance"};

Group without_ecsm(Group group)
{
  std::vector<std::variant<Attribute, Group>> kept;
  for (auto& child : group.children) {
    if (auto* inner = std::get_if<Group>(&child)) {
      if (ecsm_types.count(inner->type))
        continue;
      kept.emplace_back(without_ecsm(*inner));
    } else {
      kept.push_back(child);
    }
  }
  group.children = std::move(kept);
  return group;
}

int count_ecsm(const Group& group)
{
  int count = 0;
  for (const auto& child : group.children)
    if (const auto* inner = std::get_if<Group>(&child))
      count += (inner->type.rfind("ecsm_", 0) == 0 ? 1 : 0) + count_ecsm(*inner);
  return count;
}

Group two_cells_less_unused_template()
{
  Group library = parse_file(two_cells());
  remove_child(library, "lu_table_template", "unused_constraint");
  return library;
}

// choosing cells and templates

TEST(SubsetLibrary, OneCellKeepsItsTemplateOnly)
{
  const Group library = parse_file(two_cells());
  ASSERT_EQ(template_names(library), (std::vector<std::string>{"inv_delay", "unused_constraint", "buf_energy"}));

  Group inverter = subset(library, {"inv_x1"}, false);
  EXPECT_EQ(names_of(inverter, "cell"), std::vector<std::string>{"inv_x1"});
  EXPECT_EQ(template_names(inverter), std::vector<std::string>{"inv_delay"});
  Group expected = library;
  remove_child(expected, "cell", "buf_x1");
  remove_child(expected, "lu_table_template", "unused_constraint");
  remove_child(expected, "power_lut_template", "buf_energy");
  EXPECT_TRUE(inverter == expected);

  Group buffer = subset(library, {"buf_x1"}, false);
  EXPECT_EQ(names_of(buffer, "cell"), std::vector<std::string>{"buf_x1"});
  EXPECT_EQ(template_names(buffer), std::vector<std::string>{"buf_energy"});
  expected = library;
  remove_child(expected, "cell", "inv_x1");
  remove_child(expected, "lu_table_template", "inv_delay");
  remove_child(expected, "lu_table_template", "unused_constraint");
  EXPECT_TRUE(buffer == expected);
}

TEST(SubsetLibrary, CellsFollowTheRequest)
{
  const Group library = parse_file(two_cells());
  Group reversed = subset(library, {"buf_x1", "inv_x1"}, false);
  EXPECT_EQ(names_of(reversed, "cell"), (std::vector<std::string>{"buf_x1", "inv_x1"}));
  EXPECT_EQ(template_names(reversed), (std::vector<std::string>{"inv_delay", "buf_energy"}));
  EXPECT_TRUE(*reversed.group("cell", "buf_x1") == *library.group("cell", "buf_x1"));
  EXPECT_TRUE(*reversed.group("cell", "inv_x1") == *library.group("cell", "inv_x1"));
}

TEST(SubsetLibrary, TemplateNamedOutsideTheCellsIsKept)
{
  const Group library = parse_string("library (l) {\n"
                                     "  lu_table_template (waveform_axes) { index_1 (\"0, 1\"); }\n"
                                     "  lu_table_template (spare) { index_1 (\"0, 1\"); }\n"
                                     "  normalized_driver_waveform (waveform_axes) { values (\"0, 1\"); }\n"
                                     "  cell (x) { area : 1; }\n"
                                     "}\n",
                                     "driver.lib");
  EXPECT_EQ(template_names(subset(library, {"x"}, false)), std::vector<std::string>{"waveform_axes"});
}

// dropping ECSM groups

TEST(SubsetLibrary, NldmDropsEcsmGroupsAndNothingElse)
{
  const Group library = parse_file(two_cells());
  const Group full = subset(library, {"inv_x1", "buf_x1"}, false);
  const Group lean = subset(library, {"inv_x1", "buf_x1"}, true);
  EXPECT_EQ(count_ecsm(full), 10);
  EXPECT_EQ(count_ecsm(lean), 0);
  EXPECT_TRUE(lean == without_ecsm(full));
  EXPECT_TRUE(lean.group("cell", "inv_x1")->group("pin", "Y")->groups("timing").front()->group("rise_transition", "inv_delay")->attribute("values"));
}

TEST(SubsetLibrary, NldmDropsWaveformSetsAndCapacitanceAtAnyDepth)
{
  const Group library = parse_string("library (l) {\n"
                                     "  cell (x) {\n"
                                     "    pin (A) {\n"
                                     "      direction : input;\n"
                                     "      ecsm_capacitance (0) { values (\"0.001, 0.002\"); }\n"
                                     "    }\n"
                                     "    pin (Y) {\n"
                                     "      direction : output;\n"
                                     "      timing () {\n"
                                     "        related_pin : \"A\";\n"
                                     "        rise_transition (scalar) {\n"
                                     "          values (\"0.04\");\n"
                                     "          ecsm_waveform_set (0) {\n"
                                     "            ecsm_waveform (0) { index_1 (\"0.1, 1.1\"); values (\"0.01, 0.05\"); }\n"
                                     "          }\n"
                                     "        }\n"
                                     "      }\n"
                                     "    }\n"
                                     "  }\n"
                                     "}\n",
                                     "sets.lib");
  const Group full = subset(library, {"x"}, false);
  const Group lean = subset(library, {"x"}, true);
  EXPECT_TRUE(full == library);
  EXPECT_EQ(count_ecsm(full), 3);
  EXPECT_EQ(count_ecsm(lean), 0);
  EXPECT_TRUE(lean == without_ecsm(library));
}

// refused requests

TEST(SubsetLibrary, UnknownCellNamesItAndTheLibraryCells)
{
  const Group library = parse_file(two_cells());
  try {
    subset(library, {"inv_x1", "nand2_x1"}, false);
    FAIL() << "kept a cell the library lacks";
  } catch (const Error& error) {
    const std::string text = error.what();
    EXPECT_EQ(error.file, two_cells().string());
    EXPECT_NE(text.find("'nand2_x1'"), std::string::npos) << text;
    EXPECT_NE(text.find("inv_x1, buf_x1"), std::string::npos) << text;
  }
}

TEST(SubsetLibrary, RefusesEmptyAndRepeatedRequestsAndDoubledCells)
{
  const Group library = parse_file(two_cells());
  EXPECT_THROW(subset(library, {}, false), Error);
  EXPECT_THROW(subset(library, {"inv_x1", "inv_x1"}, false), Error);
  EXPECT_THROW(subset(library, {""}, false), Error);
  EXPECT_THROW(subset(*library.group("cell", "inv_x1"), {"inv_x1"}, false), Error);

  const Group doubled = parse_string("library (l) {\n  cell (x) { area : 1; }\n  cell (x) { area : 2; }\n}\n", "doubled.lib");
  try {
    subset(doubled, {"x"}, false);
    FAIL() << "kept a cell that stands twice";
  } catch (const Error& error) {
    EXPECT_EQ(error.line, 3) << error.what();
  }
}

// files

TEST(SubsetFile, UnknownCellWritesNothing)
{
  const fs::path out = output("unknown.lib");
  try {
    subset_file(two_cells(), {"nand2_x1"}, false, out);
    FAIL() << "wrote a subset with an unknown cell";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("nand2_x1"), std::string::npos) << error.what();
  }
  EXPECT_FALSE(fs::exists(out));
  EXPECT_FALSE(fs::exists(out.string() + ".tmp"));

  const std::string earlier = "an earlier output\n";
  write_text(out, earlier);
  EXPECT_THROW(subset_file(two_cells(), {"inv_x1", "nand2_x1"}, true, out), Error);
  EXPECT_EQ(read_text(out), earlier);
  EXPECT_FALSE(fs::exists(out.string() + ".tmp"));
}

TEST(SubsetFile, GarbledInputNamesFileAndLine)
{
  const fs::path garbled = case_file("subset_garbled.lib");
  const fs::path out = output("garbled.lib");
  try {
    subset_file(garbled, {"inv_x1"}, false, out);
    FAIL() << "read a garbled library";
  } catch (const Error& error) {
    EXPECT_EQ(error.file, garbled.string());
    EXPECT_EQ(error.line, 10);
    EXPECT_EQ(std::string(error.what()).rfind(garbled.string() + ":10: ", 0), 0u) << error.what();
  }
  EXPECT_FALSE(fs::exists(out));

  EXPECT_THROW(subset_file(case_file("no_such.lib"), {"inv_x1"}, false, out), Error);
  EXPECT_FALSE(fs::exists(out));
}

TEST(SubsetFile, AllCellsRoundTrip)
{
  const fs::path out = output("all.lib");
  subset_file(two_cells(), {"inv_x1", "buf_x1"}, false, out);
  EXPECT_TRUE(parse_file(out) == two_cells_less_unused_template());

  subset_file(two_cells(), {"inv_x1", "buf_x1"}, true, out);
  const Group lean = parse_file(out);
  EXPECT_EQ(count_ecsm(lean), 0);
  EXPECT_TRUE(lean == without_ecsm(two_cells_less_unused_template()));
  EXPECT_FALSE(fs::exists(out.string() + ".tmp"));
}

TEST(SubsetFile, CommittedLibrariesRoundTrip)
{
  int libraries = 0;
  for (const char* folder : {"lib/fresh/tt", "lib/aged/tt_aged"}) {
    for (const auto& entry : fs::directory_iterator(fs::path(FL_SOURCE_DIR) / folder)) {
      if (entry.path().extension() != ".lib")
        continue;
      SCOPED_TRACE(entry.path().string());
      ++libraries;
      const Group library = parse_file(entry.path());
      const std::vector<std::string> cells = names_of(library, "cell");
      const fs::path out = output(entry.path().filename().string());
      subset_file(entry.path(), cells, true, out);
      EXPECT_TRUE(parse_file(out) == without_ecsm(library));

      std::string joined;
      for (const auto& cell : cells)
        joined += (joined.empty() ? "" : ", ") + cell;
      EXPECT_EQ(header_comment(read_text(out)),
                header_comment(read_text(entry.path())) + "\nsubset: cells " + joined + " with ECSM groups dropped");
      EXPECT_EQ(charz::ageing_of(out), charz::ageing_of(entry.path()));
      EXPECT_FALSE(charz::ageing_of(out).empty());
    }
  }
  EXPECT_GE(libraries, 2);
}

TEST(SubsetFile, HeaderCommentKeepsTheProvenance)
{
  const fs::path out = output("provenance.lib");
  subset_file(two_cells(), {"buf_x1"}, true, out);
  EXPECT_EQ(charz::ageing_of(out), two_cells_ageing);

  const std::string input_comment = header_comment(read_text(two_cells()));
  ASSERT_NE(input_comment.find("kit netlist sha256 0123456789abcdef"), std::string::npos) << input_comment;
  ASSERT_NE(input_comment.find("dvth.json build/aged/dvth.json, profile"), std::string::npos) << input_comment;
  EXPECT_EQ(header_comment(read_text(out)), input_comment + "\nsubset: cells buf_x1 with ECSM groups dropped");

  subset_file(two_cells(), {"buf_x1", "inv_x1"}, false, out);
  EXPECT_EQ(header_comment(read_text(out)), input_comment + "\nsubset: cells buf_x1, inv_x1 with ECSM groups kept");
  EXPECT_EQ(charz::ageing_of(out), two_cells_ageing);
}

TEST(SubsetFile, LibraryWithoutCommentGainsOne)
{
  const fs::path input = output("bare_input.lib");
  write_text(input, "library (bare) {\n  cell (x) {\n    area : 1;\n  }\n}\n");
  const fs::path out = output("bare.lib");
  subset_file(input, {"x"}, false, out);
  EXPECT_EQ(read_text(out), "/*\n  subset: cells x with ECSM groups kept\n*/\nlibrary (bare) {\n  cell (x) {\n    area : 1;\n  }\n}\n");
}

// header comments as the parser reads them

TEST(SubsetHeaderComment, ReadsWhatTheWriterWrote)
{
  Group root;
  root.type = "library";
  root.names = {"l"};
  for (const std::string comment : {"one line", "first line\n\nthird line\n  indented fourth", "ageing: fresh"}) {
    std::ostringstream out;
    write(root, out, comment);
    EXPECT_EQ(header_comment(out.str()), comment);
  }
}

TEST(SubsetHeaderComment, OtherLayouts)
{
  EXPECT_EQ(header_comment("/* Hand-written library.\n   Every number here is made up. */\nlibrary (l) {\n}\n"),
            "Hand-written library.\nEvery number here is made up.");
  EXPECT_EQ(header_comment("\n  \n/* one */ library (l) {\n}\n"), "one");
  EXPECT_EQ(header_comment("/*\r\n  first\r\n    second\r\n*/\r\nlibrary (l) {\r\n}\r\n"), "first\n  second");
  EXPECT_EQ(header_comment("/**/library (l) {\n}\n"), "");
  EXPECT_EQ(header_comment("library (l) {\n/* inside */\n}\n"), "");
  EXPECT_EQ(header_comment("// line comment\nlibrary (l) {\n}\n"), "");
  EXPECT_EQ(header_comment("/* never closed\nlibrary (l) {\n}\n"), "");
  EXPECT_EQ(header_comment(""), "");
}

}  // namespace
}  // namespace fl::liberty
