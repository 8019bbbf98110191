#include "liberty/parser.hpp"
#include "liberty/table.hpp"
#include "liberty/writer.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <sstream>

namespace fl::liberty {
namespace {

namespace fs = std::filesystem;

constexpr double tolerance = 1e-12;

// Corner values 1.0, 4.1, 3.1 and 7.9 all differ, and no row or column is linear.
Table grid()
{
  Table table;
  table.template_name = "delay_3x4";
  table.index_1 = {0.1, 0.3, 0.7};
  table.index_2 = {0.01, 0.02, 0.05, 0.1};
  table.values = {
      {1.0, 1.5, 2.7, 4.1},
      {1.8, 2.2, 3.9, 5.6},
      {3.1, 3.7, 5.2, 7.9},
  };
  return table;
}

Group parse_text(const std::string& text)
{
  return parse_string(text, "table.lib");
}

void expect_error_line(const std::function<void()>& action, const std::string& file, int line)
{
  try {
    action();
    ADD_FAILURE() << "no error";
  } catch (const Error& error) {
    EXPECT_EQ(error.file, file) << error.what();
    EXPECT_EQ(error.line, line) << error.what();
  }
}

// interpolation on the 3x4 grid

TEST(LibertyTable, OnGridPoints)
{
  const Table table = grid();
  EXPECT_NEAR(table.interpolate(0.3, 0.02), 2.2, tolerance);
  EXPECT_NEAR(table.interpolate(0.1, 0.01), 1.0, tolerance);
  EXPECT_NEAR(table.interpolate(0.7, 0.1), 7.9, tolerance);
  EXPECT_NEAR(table.interpolate(0.1, 0.1), 4.1, tolerance);
  EXPECT_NEAR(table.interpolate(0.7, 0.01), 3.1, tolerance);
}

TEST(LibertyTable, OffGridInBothAxesFirstInterval)
{
  const double dx1 = (0.2 - 0.1) / (0.3 - 0.1);
  const double dx2 = (0.018 - 0.01) / (0.02 - 0.01);
  const double expected = (1 - dx1) * (1 - dx2) * 1.0 + dx1 * (1 - dx2) * 1.8 + (1 - dx1) * dx2 * 1.5 + dx1 * dx2 * 2.2;
  EXPECT_NEAR(grid().interpolate(0.2, 0.018), expected, tolerance);
  EXPECT_NEAR(expected, 0.5 * 0.2 * 1.0 + 0.5 * 0.2 * 1.8 + 0.5 * 0.8 * 1.5 + 0.5 * 0.8 * 2.2, tolerance);
}

TEST(LibertyTable, OffGridInTheLastIntervalOfEachAxis)
{
  const double dx1 = (0.6 - 0.3) / (0.7 - 0.3);
  const double dx2 = (0.09 - 0.05) / (0.1 - 0.05);
  const double expected = (1 - dx1) * (1 - dx2) * 3.9 + dx1 * (1 - dx2) * 5.2 + (1 - dx1) * dx2 * 5.6 + dx1 * dx2 * 7.9;
  EXPECT_NEAR(grid().interpolate(0.6, 0.09), expected, tolerance);
  EXPECT_NEAR(expected, 0.25 * 0.2 * 3.9 + 0.75 * 0.2 * 5.2 + 0.25 * 0.8 * 5.6 + 0.75 * 0.8 * 7.9, tolerance);
}

TEST(LibertyTable, OnGridInOneAxisOnly)
{
  const double dx2 = (0.035 - 0.02) / (0.05 - 0.02);
  EXPECT_NEAR(grid().interpolate(0.3, 0.035), (1 - dx2) * 2.2 + dx2 * 3.9, tolerance);

  const double dx1 = (0.5 - 0.3) / (0.7 - 0.3);
  EXPECT_NEAR(grid().interpolate(0.5, 0.05), (1 - dx1) * 3.9 + dx1 * 5.2, tolerance);
}

TEST(LibertyTable, ExtrapolatesBelowBothEnds)
{
  const double dx1 = (0.0 - 0.1) / (0.3 - 0.1);
  const double dx2 = (0.0 - 0.01) / (0.02 - 0.01);
  const double expected = (1 - dx1) * (1 - dx2) * 1.0 + dx1 * (1 - dx2) * 1.8 + (1 - dx1) * dx2 * 1.5 + dx1 * dx2 * 2.2;
  EXPECT_NEAR(grid().interpolate(0.0, 0.0), expected, tolerance);
  EXPECT_NEAR(expected, 1.5 * 2.0 * 1.0 - 0.5 * 2.0 * 1.8 - 1.5 * 1.0 * 1.5 + 0.5 * 1.0 * 2.2, tolerance);
}

TEST(LibertyTable, ExtrapolatesAboveBothEnds)
{
  const double dx1 = (1.0 - 0.3) / (0.7 - 0.3);
  const double dx2 = (0.2 - 0.05) / (0.1 - 0.05);
  const double expected = (1 - dx1) * (1 - dx2) * 3.9 + dx1 * (1 - dx2) * 5.2 + (1 - dx1) * dx2 * 5.6 + dx1 * dx2 * 7.9;
  EXPECT_NEAR(grid().interpolate(1.0, 0.2), expected, tolerance);
  EXPECT_NEAR(expected, 1.5 * 3.9 - 3.5 * 5.2 - 2.25 * 5.6 + 5.25 * 7.9, tolerance);
}

TEST(LibertyTable, ExtrapolatesPastOppositeEnds)
{
  {
    const double dx1 = (0.05 - 0.1) / (0.3 - 0.1);
    const double dx2 = (0.15 - 0.05) / (0.1 - 0.05);
    const double expected = (1 - dx1) * (1 - dx2) * 2.7 + dx1 * (1 - dx2) * 3.9 + (1 - dx1) * dx2 * 4.1 + dx1 * dx2 * 5.6;
    EXPECT_NEAR(grid().interpolate(0.05, 0.15), expected, tolerance);
  }
  {
    const double dx1 = (0.9 - 0.3) / (0.7 - 0.3);
    const double dx2 = (0.005 - 0.01) / (0.02 - 0.01);
    const double expected = (1 - dx1) * (1 - dx2) * 1.8 + dx1 * (1 - dx2) * 3.1 + (1 - dx1) * dx2 * 2.2 + dx1 * dx2 * 3.7;
    EXPECT_NEAR(grid().interpolate(0.9, 0.005), expected, tolerance);
  }
}

TEST(LibertyTable, ExtrapolatesPastOneEndInsideTheOther)
{
  const double dx1 = (0.8 - 0.3) / (0.7 - 0.3);
  const double dx2 = (0.03 - 0.02) / (0.05 - 0.02);
  const double expected = (1 - dx1) * (1 - dx2) * 2.2 + dx1 * (1 - dx2) * 3.7 + (1 - dx1) * dx2 * 3.9 + dx1 * dx2 * 5.2;
  EXPECT_NEAR(grid().interpolate(0.8, 0.03), expected, tolerance);
}

// 1-D, scalar and one-point axes

TEST(LibertyTable, OneDimensionalRowAndColumn)
{
  Table row;
  row.template_name = "energy_3";
  row.index_1 = {0.1, 0.3, 0.7};
  row.values = {{2.0, 3.0, 7.0}};

  Table column = row;
  column.values = {{2.0}, {3.0}, {7.0}};

  for (const Table* table : {&row, &column}) {
    EXPECT_NEAR(table->interpolate(0.3), 3.0, tolerance);
    EXPECT_NEAR(table->interpolate(0.2), 0.5 * 2.0 + 0.5 * 3.0, tolerance);
    EXPECT_NEAR(table->interpolate(0.6), 0.25 * 3.0 + 0.75 * 7.0, tolerance);
    EXPECT_NEAR(table->interpolate(0.0), 1.5 * 2.0 - 0.5 * 3.0, tolerance);
    EXPECT_NEAR(table->interpolate(1.0), -0.75 * 3.0 + 1.75 * 7.0, tolerance);
  }
}

TEST(LibertyTable, ScalarIsTheValueItself)
{
  Table scalar;
  scalar.template_name = "scalar";
  scalar.values = {{0.031}};
  EXPECT_EQ(scalar.interpolate(0.0), 0.031);
  EXPECT_EQ(scalar.interpolate(5.0, -3.0), 0.031);
}

TEST(LibertyTable, OnePointAxisUsesThatPoint)
{
  Table one_row;
  one_row.template_name = "t";
  one_row.index_1 = {0.2};
  one_row.index_2 = {0.01, 0.02, 0.05};
  one_row.values = {{1.0, 2.0, 4.0}};
  EXPECT_NEAR(one_row.interpolate(9.0, 0.03), (2.0 / 3.0) * 2.0 + (1.0 / 3.0) * 4.0, tolerance);
  EXPECT_NEAR(one_row.interpolate(-1.0, 0.0), 2.0 * 1.0 - 1.0 * 2.0, tolerance);

  Table one_column;
  one_column.template_name = "t";
  one_column.index_1 = {0.1, 0.3};
  one_column.index_2 = {0.05};
  one_column.values = {{1.0}, {5.0}};
  EXPECT_NEAR(one_column.interpolate(0.15, 7.0), 0.75 * 1.0 + 0.25 * 5.0, tolerance);

  Table single;
  single.template_name = "t";
  single.index_1 = {0.2};
  single.values = {{6.5}};
  EXPECT_EQ(single.interpolate(3.0), 6.5);
}

TEST(LibertyTable, MisshapenTableRefusesToInterpolate)
{
  Table table = grid();
  table.values[2].pop_back();
  EXPECT_THROW(table.interpolate(0.2, 0.02), std::invalid_argument);

  Table empty;
  empty.template_name = "scalar";
  EXPECT_THROW(empty.interpolate(0.0), std::invalid_argument);
}

// reading

const char* library_text =
    "library (tables) {\n"                                  // 1
    "  lu_table_template (delay_2x3) {\n"                   // 2
    "    variable_1 : input_net_transition;\n"              // 3
    "    variable_2 : total_output_net_capacitance;\n"      // 4
    "    index_1 (\"0.05, 0.4\");\n"                        // 5
    "    index_2 (\"0.002, 0.02, 0.2\");\n"                 // 6
    "  }\n"                                                 // 7
    "  power_lut_template (energy_2) {\n"                   // 8
    "    variable_1 : input_transition_time;\n"             // 9
    "    index_1 (\"0.05, 0.4\");\n"                        // 10
    "  }\n"                                                 // 11
    "  lu_table_template (bad_index) {\n"                   // 12
    "    variable_1 : input_net_transition;\n"              // 13
    "    index_1 (\"0.4, 0.05\");\n"                        // 14
    "  }\n"                                                 // 15
    "  lu_table_template (no_index_2) {\n"                  // 16
    "    variable_1 : input_net_transition;\n"              // 17
    "    variable_2 : total_output_net_capacitance;\n"      // 18
    "    index_1 (\"0.05, 0.4\");\n"                        // 19
    "  }\n"                                                 // 20
    "  cell_rise (delay_2x3) {\n"                           // 21
    "    index_1 (\"0.1, 0.5\");\n"                         // 22
    "    index_2 (\"0.001, 0.01, 0.1\");\n"                 // 23
    "    values (\"0.11, 0.16, 0.52\", \\\n"                // 24
    "            \"0.17, 0.23, 0.61\");\n"                  // 25
    "  }\n"                                                 // 26
    "  cell_fall (delay_2x3) {\n"                           // 27
    "    values (\"0.12, 0.18, 0.55\", \"0.19, 0.26, 0.66\");\n"  // 28
    "  }\n"                                                 // 29
    "  rise_power (energy_2) {\n"                           // 30
    "    values (\"0.004, 0.0052\");\n"                     // 31
    "  }\n"                                                 // 32
    "  rise_constraint (scalar) {\n"                        // 33
    "    values (\"0.031\");\n"                             // 34
    "  }\n"                                                 // 35
    "  garbled_value (delay_2x3) {\n"                       // 36
    "    values (\"0.12, 0.18, 0.55\", \\\n"                // 37
    "            \"0.19, 0.2x6, 0.66\");\n"                 // 38
    "  }\n"                                                 // 39
    "  short_row (delay_2x3) {\n"                           // 40
    "    values (\"0.12, 0.18, 0.55\", \"0.19, 0.26\");\n"  // 41
    "  }\n"                                                 // 42
    "  extra_row (delay_2x3) {\n"                           // 43
    "    values (\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\");\n" // 44
    "  }\n"                                                 // 45
    "  missing_template (delay_9x9) {\n"                    // 46
    "    values (\"1\");\n"                                 // 47
    "  }\n"                                                 // 48
    "  uses_bad_index (bad_index) {\n"                      // 49
    "    values (\"1, 2\");\n"                              // 50
    "  }\n"                                                 // 51
    "  no_values (delay_2x3) {\n"                           // 52
    "    index_1 (\"0.1, 0.5\");\n"                         // 53
    "  }\n"                                                 // 54
    "  flat_index (delay_2x3) {\n"                          // 55
    "    index_1 (\"0.1, 0.1\");\n"                         // 56
    "    values (\"1, 2, 3\", \"4, 5, 6\");\n"              // 57
    "  }\n"                                                 // 58
    "  lacks_index_2 (no_index_2) {\n"                      // 59
    "    values (\"1, 2\", \"3, 4\");\n"                    // 60
    "  }\n"                                                 // 61
    "  simple_values (scalar) {\n"                          // 62
    "    values : 0.5;\n"                                   // 63
    "  }\n"                                                 // 64
    "  cube (delay_2x3) {\n"                                // 65
    "    index_3 (\"1, 2\");\n"                             // 66
    "    values (\"1\");\n"                                 // 67
    "  }\n"                                                 // 68
    "}\n";

TEST(LibertyTable, ReadsExplicitIndices)
{
  const Group library = parse_text(library_text);
  const Table table = read_table(*library.groups("cell_rise")[0], &library);
  EXPECT_EQ(table.template_name, "delay_2x3");
  EXPECT_EQ(table.index_1, (std::vector<double>{0.1, 0.5}));
  EXPECT_EQ(table.index_2, (std::vector<double>{0.001, 0.01, 0.1}));
  ASSERT_EQ(table.values.size(), 2u);
  EXPECT_EQ(table.values[1], (std::vector<double>{0.17, 0.23, 0.61}));

  const Table alone = read_table(*library.groups("cell_rise")[0]);
  EXPECT_EQ(alone.index_2, table.index_2);
}

TEST(LibertyTable, ReadsIndicesFromTheTemplate)
{
  const Group library = parse_text(library_text);
  const Table delay = read_table(*library.groups("cell_fall")[0], &library);
  EXPECT_EQ(delay.index_1, (std::vector<double>{0.05, 0.4}));
  EXPECT_EQ(delay.index_2, (std::vector<double>{0.002, 0.02, 0.2}));
  EXPECT_NEAR(delay.interpolate(0.4, 0.02), 0.26, tolerance);

  const Table energy = read_table(*library.groups("rise_power")[0], &library);
  EXPECT_EQ(energy.index_1, (std::vector<double>{0.05, 0.4}));
  EXPECT_TRUE(energy.index_2.empty());
  EXPECT_NEAR(energy.interpolate(0.225), 0.5 * 0.004 + 0.5 * 0.0052, tolerance);

  const Table scalar = read_table(*library.groups("rise_constraint")[0], &library);
  EXPECT_EQ(scalar.template_name, "scalar");
  EXPECT_TRUE(scalar.index_1.empty());
  EXPECT_EQ(scalar.interpolate(1.0, 1.0), 0.031);
}

TEST(LibertyTable, GarbledTablesNameFileAndLine)
{
  const Group library = parse_text(library_text);
  auto read = [&](const char* type, const Group* with) {
    return [&library, type, with] { read_table(*library.groups(type)[0], with); };
  };

  expect_error_line(read("garbled_value", &library), "table.lib", 37);
  expect_error_line(read("short_row", &library), "table.lib", 41);
  expect_error_line(read("extra_row", &library), "table.lib", 44);
  expect_error_line(read("missing_template", &library), "table.lib", 46);
  expect_error_line(read("cell_fall", nullptr), "table.lib", 27);
  expect_error_line(read("uses_bad_index", &library), "table.lib", 14);
  expect_error_line(read("no_values", &library), "table.lib", 52);
  expect_error_line(read("flat_index", &library), "table.lib", 56);
  expect_error_line(read("lacks_index_2", &library), "table.lib", 16);
  expect_error_line(read("simple_values", &library), "table.lib", 63);
  expect_error_line(read("cube", &library), "table.lib", 66);
}

TEST(LibertyTable, ReadsEveryTableOfTheKitLibrary)
{
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  const fs::path path = fs::path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
  ASSERT_TRUE(fs::is_regular_file(path)) << path;
  const Group library = parse_file(path);

  std::size_t tables = 0;
  std::size_t two_dimensional = 0;
  std::function<void(const Group&)> visit = [&](const Group& group) {
    for (const auto& child : group.children) {
      const auto* inner = std::get_if<Group>(&child);
      if (!inner)
        continue;
      if (inner->attribute("values")) {
        const Table table = read_table(*inner, &library);
        ++tables;
        if (!table.index_2.empty())
          ++two_dimensional;
        const double first = table.index_1.empty() ? 0.0 : table.index_1.front();
        const double second = table.index_2.empty() ? 0.0 : table.index_2.front();
        EXPECT_EQ(table.interpolate(first, second), table.values[0][0]) << inner->label() << " line " << inner->line;
      } else {
        visit(*inner);
      }
    }
  };
  visit(library);

  EXPECT_GT(tables, 1000u);
  EXPECT_GT(two_dimensional, 500u);
}

// writing

TEST(LibertyTable, WriteTableFormatsSixDigits)
{
  Group timing;
  timing.type = "timing";
  Table table;
  table.template_name = "delay_1x3";
  table.index_1 = {0.123456789};
  table.index_2 = {1.5e-7, 0.02, 250.0};
  table.values = {{1.0, -0.00027363, 1234567.0}};
  write_table(timing, "cell_rise", table);

  const Group& written = *timing.groups("cell_rise")[0];
  EXPECT_EQ(written.names, std::vector<std::string>{"delay_1x3"});
  EXPECT_EQ(written.attribute("index_1")->values[0].text, "0.123457");
  EXPECT_TRUE(written.attribute("index_1")->values[0].quoted);
  EXPECT_EQ(written.attribute("index_2")->values[0].text, "1.5e-07, 0.02, 250");
  EXPECT_EQ(written.attribute("values")->values[0].text, "1, -0.00027363, 1.23457e+06");

  std::ostringstream out;
  write(timing, out);
  EXPECT_EQ(out.str(),
            "timing () {\n"
            "  cell_rise (delay_1x3) {\n"
            "    index_1 (\"0.123457\");\n"
            "    index_2 (\"1.5e-07, 0.02, 250\");\n"
            "    values ( \\\n"
            "      \"1, -0.00027363, 1.23457e+06\" \\\n"
            "    );\n"
            "  }\n"
            "}\n");
}

TEST(LibertyTable, WriteTableReplacesInPlaceAndReadsBack)
{
  Group timing = parse_text(
      "timing () {\n"
      "  related_pin : \"CK\";\n"
      "  cell_rise (old) {\n"
      "    values (\"9\");\n"
      "  }\n"
      "  timing_type : rising_edge;\n"
      "}\n");
  write_table(timing, "cell_rise", grid());
  ASSERT_EQ(timing.children.size(), 3u);
  const Group& table_group = std::get<Group>(timing.children[1]);
  EXPECT_EQ(table_group.type, "cell_rise");

  std::ostringstream out;
  write(timing, out);
  const Group again = parse_string(out.str(), "again.lib");
  const Table table = read_table(*again.groups("cell_rise")[0]);
  EXPECT_EQ(table.template_name, "delay_3x4");
  EXPECT_EQ(table.index_1, grid().index_1);
  EXPECT_EQ(table.index_2, grid().index_2);
  EXPECT_EQ(table.values, grid().values);

  Table scalar;
  scalar.template_name = "scalar";
  scalar.values = {{0.5}};
  write_table(timing, "fall_constraint", scalar);
  const Group& scalar_group = std::get<Group>(timing.children.back());
  EXPECT_EQ(scalar_group.attribute("index_1"), nullptr);
  EXPECT_EQ(read_table(scalar_group).interpolate(0), 0.5);
}

TEST(LibertyTable, WriteTableRefusesMisshapenTable)
{
  Group timing;
  timing.type = "timing";
  Table table = grid();
  table.values.pop_back();
  EXPECT_THROW(write_table(timing, "cell_rise", table), std::invalid_argument);

  Table unnamed = grid();
  unnamed.template_name.clear();
  EXPECT_THROW(write_table(timing, "cell_rise", unnamed), std::invalid_argument);
  EXPECT_TRUE(timing.children.empty());
}

}  // namespace
}  // namespace fl::liberty
