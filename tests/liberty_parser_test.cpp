#include "liberty/parser.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

namespace fl::liberty {
namespace {

namespace fs = std::filesystem;

fs::path case_file(const std::string& name)
{
  return fs::path(FL_SOURCE_DIR) / "tests/cases/liberty" / name;
}

struct Garbled {
  const char* label;
  const char* text;
  int line;
};

void expect_error(const Garbled& garbled)
{
  SCOPED_TRACE(garbled.label);
  try {
    parse_string(garbled.text, "garbled.lib");
    ADD_FAILURE() << "parsed without an error";
  } catch (const Error& error) {
    EXPECT_EQ(error.file, "garbled.lib");
    EXPECT_EQ(error.line, garbled.line) << error.what();
    const std::string prefix = "garbled.lib:" + std::to_string(garbled.line) + ": ";
    EXPECT_EQ(std::string(error.what()).rfind(prefix, 0), 0u) << error.what();
  }
}

// garbled input

TEST(LibertyParser, UnterminatedString)
{
  expect_error({"string", "library (l) {\n  a : 1;\n  comment : \"open;\n  b : 2;\n}\n", 3});
  expect_error({"string at end of file", "library (l) {\n  comment : \"open", 2});
  expect_error({"string after a continued string",
                "library (l) {\n"
                "  t (s) {\n"
                "    values ( \\\n"
                "      \"1, 2, \\\n"
                "       3\", \\\n"
                "      \"4, 5\n"
                "    );\n"
                "  }\n"
                "}\n",
                6});
}

TEST(LibertyParser, MissingColon)
{
  expect_error({"colon", "library (l) {\n  cell (x) {\n    area 12;\n  }\n}\n", 3});
  expect_error({"equals sign", "library (l) {\n  k = 1;\n}\n", 2});
}

TEST(LibertyParser, MissingSemicolon)
{
  expect_error({"simple", "library (l) {\n  cell (x) {\n    area : 12\n    dont_use : true;\n  }\n}\n", 3});
  expect_error({"simple before brace", "library (l) {\n  area : 12\n}\n", 2});
  expect_error({"complex", "library (l) {\n  capacitive_load_unit (1, pf)\n  time_unit : \"1ns\";\n}\n", 2});
  expect_error({"two values", "library (l) {\n  function : A B;\n}\n", 2});
}

TEST(LibertyParser, MissingValue)
{
  expect_error({"no value", "library (l) {\n  a : ;\n}\n", 2});
  expect_error({"empty argument", "library (l) {\n  f (1, , 2);\n}\n", 2});
  expect_error({"trailing comma", "library (l) {\n  f (1, 2,\n  );\n}\n", 3});
}

TEST(LibertyParser, UnexpectedBrace)
{
  expect_error({"after the top group", "library (l) {\n  cell (x) {\n  }\n  }\n}\n", 5});
  expect_error({"first token", "}\n", 1});
  expect_error({"in arguments", "library (l) {\n  cell (x\n  {\n  }\n}\n", 3});
}

TEST(LibertyParser, EndOfFileInsideGroup)
{
  expect_error({"outer group open", "library (l) {\n  cell (x) {\n    area : 1;\n  }\n", 1});
  expect_error({"inner group open", "library (l) {\n  cell (x) {\n    area : 1;\n", 2});
  expect_error({"inside arguments", "library (l) {\n  cell (x,\n", 2});
  expect_error({"after a name", "library (l) {\n  cell", 2});
  expect_error({"unterminated comment", "library (l) {\n  /* open\n  a : 1;\n}\n", 2});
}

TEST(LibertyParser, EmptyFile)
{
  expect_error({"nothing", "", 1});
  expect_error({"comments only", "/* nothing\n here */\n// at all\n", 1});
}

TEST(LibertyParser, NotOneTopGroup)
{
  expect_error({"attribute at top", "\na : 1;\n", 2});
  expect_error({"two groups", "library (a) {\n}\nlibrary (b) {\n}\n", 3});
  expect_error({"string at top", "\"library\" (l) {\n}\n", 1});
}

TEST(LibertyParser, GarbledFileNamesItsPathAndLine)
{
  const fs::path path = case_file("garbled_unclosed.lib");
  ASSERT_TRUE(fs::is_regular_file(path)) << path;
  try {
    parse_file(path);
    FAIL() << "parsed an unclosed library";
  } catch (const Error& error) {
    EXPECT_EQ(error.file, path.string());
    EXPECT_EQ(error.line, 1);
    EXPECT_EQ(std::string(error.what()).rfind(path.string() + ":1: ", 0), 0u) << error.what();
  }
}

TEST(LibertyParser, MissingFileNamesThePath)
{
  const fs::path path = case_file("no_such.lib");
  ASSERT_FALSE(fs::exists(path));
  try {
    parse_file(path);
    FAIL() << "parsed a missing file";
  } catch (const Error& error) {
    EXPECT_EQ(error.file, path.string());
    EXPECT_NE(std::string(error.what()).find(path.string()), std::string::npos);
  }
}

TEST(LibertyParser, FolderIsNotAFile)
{
  EXPECT_THROW(parse_file(case_file("")), Error);
}

// accepted syntax

TEST(LibertyParser, SyntaxForms)
{
  const char* text =
      "// leading line comment\n"
      "library (\"lib one\") { /* inline */\n"
      "  a : 1e-3 ;\n"
      "  b : -.5;\n"
      "  c : 0x10;\n"
      "  d : 1pf;\n"
      "  e : \"quoted // not /* a comment\";\n"
      "  f (1, 2 3, \"x y\") ;\n"
      "  g ();\n"
      "  h : \\\n"
      "     \"continued\";\n"
      "  bus : A[3:0];\n"
      "  escaped : \"a \\\"b\\\" c\";\n"
      "  define (my_attr, cell, float);\n"
      "  wire_load (\"0_1k\") { }\n"
      "  ff (IQ,IQN) { next_state : \"D\"; }\n"
      "  timing () { }\n"
      "  trailing () { };\n"
      "  value_list ( \\\n"
      "    \"1, 2\", \\\n"
      "    \"3, \\\n"
      "     4\" \\\n"
      "  );\n"
      "  last : +2.5E+2;\n"
      "}";
  Group library = parse_string(text, "forms.lib");

  EXPECT_EQ(library.names, std::vector<std::string>{"lib one"});
  EXPECT_EQ(library.line, 2);
  EXPECT_EQ(library.number("a"), 1e-3);
  EXPECT_EQ(library.number("b"), -0.5);
  EXPECT_EQ(library.number("c"), 16.0);
  EXPECT_EQ(library.simple("d"), std::optional<std::string>("1pf"));
  EXPECT_THROW(library.number("d"), Error);
  EXPECT_EQ(library.simple("e"), std::optional<std::string>("quoted // not /* a comment"));
  EXPECT_TRUE(library.attribute("e")->values[0].quoted);
  EXPECT_FALSE(library.attribute("a")->values[0].quoted);

  const Attribute* f = library.attribute("f");
  ASSERT_NE(f, nullptr);
  EXPECT_TRUE(f->complex);
  ASSERT_EQ(f->values.size(), 4u);
  EXPECT_EQ(f->values[2].text, "3");
  EXPECT_EQ(f->values[3].text, "x y");
  EXPECT_TRUE(f->values[3].quoted);
  EXPECT_EQ(f->line, 8);

  EXPECT_TRUE(library.attribute("g")->values.empty());
  EXPECT_EQ(library.simple("h"), std::optional<std::string>("continued"));
  EXPECT_EQ(library.attribute("h")->line, 10);
  EXPECT_EQ(library.simple("bus"), std::optional<std::string>("A[3:0]"));
  EXPECT_EQ(library.simple("escaped"), std::optional<std::string>("a \\\"b\\\" c"));

  const Attribute* define = library.attribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_EQ(define->values.size(), 3u);
  EXPECT_EQ(define->values[2].text, "float");

  const Group* wire_load = library.group("wire_load", "0_1k");
  ASSERT_NE(wire_load, nullptr);
  EXPECT_TRUE(wire_load->children.empty());
  EXPECT_EQ(wire_load->line, 15);
  EXPECT_EQ(library.groups("ff")[0]->names, (std::vector<std::string>{"IQ", "IQN"}));
  EXPECT_TRUE(library.groups("timing")[0]->names.empty());
  EXPECT_EQ(library.groups("trailing").size(), 1u);

  const Attribute* values = library.attribute("value_list");
  ASSERT_NE(values, nullptr);
  ASSERT_EQ(values->values.size(), 2u);
  EXPECT_EQ(values->values[1].text, "3,      4");
  EXPECT_EQ(library.attribute("last")->line, 24);
  EXPECT_EQ(library.number("last"), 250.0);
}

TEST(LibertyParser, WindowsLineEnds)
{
  Group library = parse_string("library (l) {\r\n  a : 1;\r\n  b (2, \\\r\n     3);\r\n  c : 4;\r\n}\r\n", "crlf.lib");
  EXPECT_EQ(library.attribute("a")->line, 2);
  EXPECT_EQ(library.attribute("b")->values.size(), 2u);
  EXPECT_EQ(library.attribute("c")->line, 5);
}

TEST(LibertyParser, LinesInOwnLibrary)
{
  Group library = parse_file(case_file("small.lib"));
  const Group* cell = library.group("cell", "flop_r");
  ASSERT_NE(cell, nullptr);
  EXPECT_EQ(cell->line, 29);
  const Group* pin = cell->group("pin", "Q");
  ASSERT_NE(pin, nullptr);
  EXPECT_EQ(pin->line, 63);
  EXPECT_EQ(pin->groups("timing")[0]->groups("cell_fall")[0]->line, 78);

  const Group* statetable = cell->groups("statetable")[0];
  EXPECT_EQ(statetable->line, 90);
  EXPECT_EQ(statetable->attribute("table")->line, 91);
  EXPECT_EQ(statetable->simple("table"), std::optional<std::string>("R H : - : H ,               R L : - : L "));
}

std::string nested(int levels)
{
  std::string text;
  for (int i = 0; i < levels; ++i)
    text += "g () {\n";
  for (int i = 0; i < levels; ++i)
    text += "}\n";
  return text;
}

TEST(LibertyParser, NestingLimit)
{
  EXPECT_NO_THROW(parse_string(nested(64), "deep.lib"));
  try {
    parse_string(nested(65), "deep.lib");
    FAIL() << "65 levels parsed";
  } catch (const Error& error) {
    EXPECT_EQ(error.line, 65);
  }
}

}  // namespace
}  // namespace fl::liberty
