#include "liberty/parser.hpp"
#include "liberty/tree.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace fl::liberty {
namespace {

namespace fs = std::filesystem;

fs::path kit_liberty()
{
  const char* root = std::getenv("PDK_ROOT");
  if (!root)
    throw std::runtime_error("PDK_ROOT is not set");
  return fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

fs::path small_library()
{
  return fs::path(FL_SOURCE_DIR) / "tests/cases/liberty/small.lib";
}

std::string written(const Group& root, std::string_view header = {})
{
  std::ostringstream out;
  write(root, out, header);
  return out.str();
}

std::string read_text(const fs::path& path)
{
  std::ifstream stream(path, std::ios::binary);
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

std::size_t child_position(const Group& group, std::string_view attribute_name)
{
  for (std::size_t i = 0; i < group.children.size(); ++i) {
    const auto* attribute = std::get_if<Attribute>(&group.children[i]);
    if (attribute && attribute->name == attribute_name)
      return i;
  }
  return group.children.size();
}

// kit library

TEST(LibertyTree, KitLibraryParsesWithAllCells)
{
  const fs::path path = kit_liberty();
  ASSERT_TRUE(fs::is_regular_file(path)) << path;

  Group library = parse_file(path);
  EXPECT_EQ(library.type, "library");
  ASSERT_EQ(library.names.size(), 1u);
  EXPECT_EQ(library.names[0], "sg13g2_stdcell_typ_1p20V_25C");

  std::size_t listed = 0;
  std::istringstream lines(read_text(path));
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string word;
    words >> word;
    if (word == "cell")
      ++listed;
  }

  const auto cells = library.groups("cell");
  EXPECT_EQ(cells.size(), listed);
  EXPECT_GE(cells.size(), 80u);
}

TEST(LibertyTree, KitLibraryRoundTrips)
{
  Group first = parse_file(kit_liberty());
  std::string text = written(first);
  Group second = parse_string(text, "kit-written.lib");
  EXPECT_TRUE(first == second);
  EXPECT_EQ(written(second), text);
}

// own library

TEST(LibertyTree, SmallLibraryRoundTrips)
{
  Group first = parse_file(small_library());
  Group second = parse_string(written(first, "round trip"), "small-written.lib");
  EXPECT_TRUE(first == second);
}

TEST(LibertyTree, SmallLibraryQueries)
{
  Group library = parse_file(small_library());
  EXPECT_EQ(library.file, small_library().string());
  EXPECT_EQ(library.line, 3);

  const Group* cell = library.group("cell", "flop_r");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->number("area"), 21.5);
  EXPECT_EQ(cell->simple("drive_class"), std::optional<std::string>("x1"));
  EXPECT_EQ(cell->simple("no_such"), std::nullopt);
  EXPECT_EQ(library.group("cell", "flop_s"), nullptr);

  const auto power_pins = cell->groups("pg_pin");
  ASSERT_EQ(power_pins.size(), 2u);
  EXPECT_EQ(power_pins[0]->names, std::vector<std::string>{"VPWR"});
  EXPECT_EQ(power_pins[1]->simple("pg_type"), std::optional<std::string>("primary_ground"));

  const auto flops = cell->groups("ff");
  ASSERT_EQ(flops.size(), 1u);
  EXPECT_EQ(flops[0]->names, (std::vector<std::string>{"IQ", "IQN"}));
  EXPECT_EQ(cell->groups("leakage_power")[0]->number("value"), 24.0);

  const Group* pin = cell->group("pin", "D");
  ASSERT_NE(pin, nullptr);
  const auto arcs = pin->groups("timing");
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_TRUE(arcs[0]->names.empty());
  EXPECT_EQ(arcs[0]->simple("when"), std::optional<std::string>("RN"));

  const Attribute* range = pin->attribute("rise_capacitance_range");
  ASSERT_NE(range, nullptr);
  EXPECT_TRUE(range->complex);
  ASSERT_EQ(range->values.size(), 2u);
  EXPECT_EQ(range->values[1].text, "0.0021");
  EXPECT_FALSE(range->values[1].quoted);

  const auto statetables = cell->groups("statetable");
  ASSERT_EQ(statetables.size(), 1u);
  EXPECT_EQ(statetables[0]->names, (std::vector<std::string>{"CK D", "IQ"}));
}

TEST(LibertyTree, NumberNamesTheLineOfTheFault)
{
  Group library = parse_string("library (l) {\n  a : 1.5;\n  b : 1pf;\n  c (2);\n}\n", "n.lib");
  EXPECT_EQ(library.number("a"), 1.5);

  try {
    library.number("b");
    FAIL() << "1pf read as a number";
  } catch (const Error& error) {
    EXPECT_EQ(error.file, "n.lib");
    EXPECT_EQ(error.line, 3);
  }

  try {
    library.number("missing");
    FAIL() << "missing attribute read as a number";
  } catch (const Error& error) {
    EXPECT_EQ(error.line, 1);
    EXPECT_EQ(std::string(error.what()).rfind("n.lib:1: ", 0), 0u) << error.what();
  }

  EXPECT_THROW(library.number("c"), Error);
}

// edits

TEST(LibertyTree, SetSimpleReplacesInPlace)
{
  Group library = parse_file(small_library());
  Group* cell = library.group("cell", "flop_r");
  ASSERT_NE(cell, nullptr);

  const std::size_t count = cell->children.size();
  const std::size_t area_at = child_position(*cell, "area");
  const std::size_t class_at = child_position(*cell, "drive_class");
  cell->set_simple("area", "30.25", false);
  cell->set_simple("drive_class", "x2", true);

  EXPECT_EQ(cell->children.size(), count);
  EXPECT_EQ(child_position(*cell, "area"), area_at);
  EXPECT_EQ(child_position(*cell, "drive_class"), class_at);
  EXPECT_EQ(cell->number("area"), 30.25);
  EXPECT_EQ(cell->simple("drive_class"), std::optional<std::string>("x2"));

  cell->set_simple("dont_use", "true", false);
  EXPECT_EQ(cell->children.size(), count + 1);
  EXPECT_EQ(child_position(*cell, "dont_use"), count);

  Group again = parse_string(written(library), "edited.lib");
  EXPECT_TRUE(again == library);
  EXPECT_EQ(again.group("cell", "flop_r")->number("area"), 30.25);
}

TEST(LibertyTree, SetComplexAddAndRemoveGroups)
{
  Group library = parse_file(small_library());
  Group* wire_load = library.group("wire_load", "0_5k");
  ASSERT_NE(wire_load, nullptr);
  const std::size_t count = wire_load->children.size();

  wire_load->set_complex("fanout_length", {Value{"2", false}, Value{"7", false}});
  EXPECT_EQ(wire_load->children.size(), count);
  EXPECT_EQ(wire_load->attribute("fanout_length")->values[1].text, "7");

  Group* cell = library.group("cell", "flop_r");
  Group& pin = cell->add_group("pin", {"SE"});
  pin.set_simple("direction", "input", false);
  EXPECT_EQ(std::get<Group>(cell->children.back()).type, "pin");
  EXPECT_EQ(cell->groups("pin").size(), 3u);

  cell->remove_groups("pg_pin");
  EXPECT_TRUE(cell->groups("pg_pin").empty());
  EXPECT_EQ(cell->groups("pin").size(), 3u);

  Group again = parse_string(written(library), "edited.lib");
  EXPECT_TRUE(again == library);
}

// equality

TEST(LibertyTree, EqualityIgnoresFileAndLine)
{
  Group one = parse_string("library (l) {\n  a : 1;\n}\n", "one.lib");
  Group two = parse_string("\n\nlibrary (l) { a : \"1\"; }", "two.lib");
  EXPECT_TRUE(one == two);
}

TEST(LibertyTree, EqualityNoticesChangedValue)
{
  const Group original = parse_file(small_library());
  Group changed = original;
  Group* pin = changed.group("cell", "flop_r")->group("pin", "Q");
  Group& table = *pin->groups("timing")[0]->groups("cell_rise")[0];
  Attribute& values = std::get<Attribute>(table.children.back());
  ASSERT_EQ(values.name, "values");
  values.values[1].text = "0.17, 0.23, 0.62";

  EXPECT_FALSE(original == changed);
  EXPECT_TRUE(original != changed);
}

TEST(LibertyTree, EqualityNoticesReorderedChild)
{
  const Group original = parse_file(small_library());
  Group reordered = original;
  auto& children = reordered.group("cell", "flop_r")->children;
  const auto pg_at = std::find_if(children.begin(), children.end(), [](const auto& child) {
    return std::holds_alternative<Group>(child) && std::get<Group>(child).type == "pg_pin";
  });
  ASSERT_NE(pg_at, children.end());
  std::iter_swap(pg_at, pg_at + 1);

  EXPECT_FALSE(original == reordered);
}

TEST(LibertyTree, EqualityNoticesSimpleAgainstComplex)
{
  Group simple = parse_string("library (l) { a : 1; }", "s.lib");
  Group complex = parse_string("library (l) { a (1); }", "c.lib");
  EXPECT_FALSE(simple == complex);
}

// writer

TEST(LibertyWriter, FixedFormat)
{
  Group root;
  root.type = "library";
  root.names = {"demo"};
  root.set_simple("time_unit", "1ns", true);
  root.set_simple("delay_model", "table_lookup", false);
  root.set_complex("capacitive_load_unit", {Value{"1", false}, Value{"pf", false}});
  Group& cell = root.add_group("cell", {"inv x1"});
  cell.add_group("timing", {});
  Group& table = cell.add_group("cell_rise", {"scalar"});
  table.set_complex("values", {Value{"0.1, 0.2", true}, Value{"0.3, 0.4", true}});

  const std::string expected =
      "/*\n"
      "  first line\n"
      "\n"
      "  third line\n"
      "*/\n"
      "library (demo) {\n"
      "  time_unit : \"1ns\";\n"
      "  delay_model : table_lookup;\n"
      "  capacitive_load_unit (1, pf);\n"
      "  cell (\"inv x1\") {\n"
      "    timing () {\n"
      "    }\n"
      "    cell_rise (scalar) {\n"
      "      values ( \\\n"
      "        \"0.1, 0.2\", \\\n"
      "        \"0.3, 0.4\" \\\n"
      "      );\n"
      "    }\n"
      "  }\n"
      "}\n";
  EXPECT_EQ(written(root, "first line\n\nthird line"), expected);
  EXPECT_TRUE(parse_string(expected, "expected.lib") == root);
}

TEST(LibertyWriter, StateTableKeepsItsRowsAndNamesTheirQuotes)
{
  const std::string text = written(parse_file(small_library()));
  EXPECT_NE(text.find("    statetable (\"CK D\", IQ) {\n"
                      "      table : \"R H : - : H ,\\\n"
                      "               R L : - : L \";\n"
                      "    }\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("  wire_load (\"0_5k\") {\n"), std::string::npos);
  EXPECT_NE(text.find("    ff (IQ, IQN) {\n"), std::string::npos);
}

TEST(LibertyWriter, UnquotedTextThatCannotStandBareIsQuoted)
{
  Group root;
  root.type = "library";
  root.names = {"l"};
  root.set_simple("function", "A B", false);
  root.set_simple("empty", "", false);
  Group again = parse_string(written(root), "q.lib");
  EXPECT_EQ(again.simple("function"), std::optional<std::string>("A B"));
  EXPECT_EQ(again.simple("empty"), std::optional<std::string>(""));
}

TEST(LibertyWriter, RefusesTextNoQuotingCarries)
{
  Group root;
  root.type = "library";
  root.names = {"l"};
  root.set_simple("comment", "two\nlines", true);
  EXPECT_THROW(written(root), std::invalid_argument);

  root.set_simple("comment", "say \"hi\"", true);
  EXPECT_THROW(written(root), std::invalid_argument);

  root.set_simple("comment", "escaped \\\"quote\\\"", true);
  EXPECT_NO_THROW(written(root));

  EXPECT_THROW(written(root, "closes */ early"), std::invalid_argument);
}

TEST(LibertyWriter, AtomicFileWriteAndFailedWriteKeepsEarlierFile)
{
  const fs::path folder = fs::path(FL_BINARY_DIR) / "liberty_tree_test";
  fs::create_directories(folder);
  const fs::path path = folder / "atomic.lib";
  fs::remove(path);

  Group library = parse_file(small_library());
  write_file_atomic(library, path, "made by the tree test");
  EXPECT_FALSE(fs::exists(path.string() + ".tmp"));
  EXPECT_TRUE(parse_file(path) == library);
  const std::string before = read_text(path);
  EXPECT_EQ(before.rfind("/*\n  made by the tree test\n*/\nlibrary (casebook) {\n", 0), 0u);

  Group broken = library;
  broken.set_simple("comment", "two\nlines", true);
  EXPECT_THROW(write_file_atomic(broken, path), std::invalid_argument);
  EXPECT_EQ(read_text(path), before);
  EXPECT_FALSE(fs::exists(path.string() + ".tmp"));

  const fs::path unreachable = folder / "no_such_folder" / "x.lib";
  try {
    write_file_atomic(library, unreachable);
    FAIL() << "wrote into a missing folder";
  } catch (const Error& error) {
    EXPECT_NE(error.file.find("no_such_folder"), std::string::npos) << error.what();
  }
}

}  // namespace
}  // namespace fl::liberty
