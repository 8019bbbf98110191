#include "aging/aged_netlist.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "aging/dvth.hpp"
#include "command_support.hpp"
#include "kit/kit.hpp"

namespace fl::aging {
namespace {

namespace fs = std::filesystem;

const fs::path kSource = FL_SOURCE_DIR;
const fs::path kKits = kSource / "kits";
const std::string kNmos = "sg13_lv_nmos";
const std::string kPmos = "sg13_lv_pmos";

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::vector<std::string> words(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> result;
  std::string word;
  while (in >> word) result.push_back(word);
  return result;
}

std::vector<std::string> lines(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> result;
  std::string line;
  while (std::getline(in, line)) result.push_back(line);
  return result;
}

std::string read(const fs::path& file) {
  std::ifstream in(file);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::path(FL_BINARY_DIR) / "test-run" / ("aged-netlist-" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// name and ports from the .subckt line
kit::Subcircuit subcircuit(const std::string& text) {
  kit::Subcircuit result;
  auto header = words(lines(text).at(0));
  result.name = header.at(1);
  result.ports.assign(header.begin() + 2, header.end());
  result.text = text;
  result.line = 1;
  return result;
}

CellShifts cell_shifts(const std::map<std::string, std::pair<std::string, double>>& entries) {
  CellShifts shifts;
  shifts.stored = "0";
  for (const auto& [name, entry] : entries) {
    TransistorShift shift;
    shift.kind = entry.first;
    shift.shift_v = entry.second;
    shift.segment_shifts_v = {entry.second};
    shifts.transistors[name] = shift;
  }
  return shifts;
}

std::string refusal(const kit::Subcircuit& subckt, const CellShifts& shifts) {
  try {
    fixed_source_subcircuit(subckt, shifts, kNmos, kPmos);
  } catch (const AgedNetlistError& error) {
    return error.what();
  }
  return "";
}

// Every transistor of the original must come back unchanged but for its gate, which must be a new
// node shared with exactly one source from the original gate net at the signed shift.
void expect_gates_through_one_source(const std::string& original, const std::string& written,
                                     const CellShifts& shifts) {
  std::map<std::string, std::vector<std::string>> transistors, instances, sources;
  std::map<std::string, int> uses;
  for (const auto& line : lines(original)) {
    auto parts = words(line);
    if (!parts.empty() && (parts[0][0] == 'X' || parts[0][0] == 'x')) transistors[parts[0]] = parts;
  }
  for (const auto& line : lines(written)) {
    auto parts = words(line);
    if (parts.empty() || parts[0][0] == '*') continue;
    for (const auto& part : parts) ++uses[part];
    if (parts[0][0] == 'X' || parts[0][0] == 'x') instances[parts[0]] = parts;
    if (parts[0][0] == 'V' || parts[0][0] == 'v') sources[parts[0]] = parts;
  }
  ASSERT_FALSE(transistors.empty());
  EXPECT_EQ(instances.size(), transistors.size());
  EXPECT_EQ(sources.size(), transistors.size());

  for (const auto& [name, parts] : transistors) {
    SCOPED_TRACE(name);
    ASSERT_TRUE(instances.count(name));
    const auto& aged = instances[name];
    ASSERT_EQ(aged.size(), parts.size());
    for (std::size_t i = 0; i < parts.size(); ++i) {
      if (i == 2) continue;
      EXPECT_EQ(aged[i], parts[i]) << "word " << i;
    }
    const std::string& gate = aged[2];
    EXPECT_NE(gate, parts[2]);
    EXPECT_EQ(uses[gate], 2) << "the gate node " << gate << " must join one source to one transistor";

    int through = 0;
    for (const auto& [source, line] : sources) {
      if (line.size() != 5 || (line[1] != gate && line[2] != gate)) continue;
      ++through;
      EXPECT_EQ(line[1], gate) << source;
      EXPECT_EQ(line[2], parts[2]) << source;
      EXPECT_EQ(line[3], "DC") << source;
      const auto& shift = shifts.transistors.at(name);
      double expected = parts[5] == kNmos ? -shift.shift_v : shift.shift_v;
      EXPECT_DOUBLE_EQ(std::stod(line[4]), expected) << source;
    }
    EXPECT_EQ(through, 1);
  }
}

const std::string kPair =
    ".subckt pair A Y VDD VSS\n"
    "XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n"
    "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1\n"
    ".ends\n";

CellShifts pair_shifts() { return cell_shifts({{"XN1", {"nmos", 0.031}}, {"XP1", {"pmos", 0.047}}}); }

// the made-up cell

TEST(AgedNetlist, TwoTransistorCellKeepsNameAndPorts) {
  auto shifts = pair_shifts();
  auto written = fixed_source_subcircuit(subcircuit(kPair), shifts, kNmos, kPmos);
  auto out = lines(written);
  ASSERT_GE(out.size(), 2u);
  EXPECT_EQ(out.front(), ".subckt pair A Y VDD VSS");
  EXPECT_EQ(out.back(), ".ends");
  EXPECT_TRUE(contains(written, "Vaged_XN1 aged_gate_XN1 A DC -0.031\n")) << written;
  EXPECT_TRUE(contains(written, "Vaged_XP1 aged_gate_XP1 A DC 0.047\n")) << written;
  expect_gates_through_one_source(kPair, written, shifts);
}

TEST(AgedNetlist, ZeroShiftWritesAZeroSource) {
  auto shifts = cell_shifts({{"XN1", {"nmos", 0.0}}, {"XP1", {"pmos", 0.0}}});
  auto written = fixed_source_subcircuit(subcircuit(kPair), shifts, kNmos, kPmos);
  EXPECT_TRUE(contains(written, "Vaged_XN1 aged_gate_XN1 A DC 0\n")) << written;
  EXPECT_TRUE(contains(written, "Vaged_XP1 aged_gate_XP1 A DC 0\n")) << written;
}

TEST(AgedNetlist, ContinuationLinesAreJoined) {
  const std::string text =
      ".subckt pair A Y VDD VSS\n"
      "XN1 Y\n"
      "+ A VSS VSS sg13_lv_nmos\n"
      "* between the parts of one statement\n"
      "+ w=740.00n l=130.00n\n"
      "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u\n"
      "+l=130.00n\n"
      ".ends\n";
  auto written = fixed_source_subcircuit(subcircuit(text), pair_shifts(), kNmos, kPmos);
  EXPECT_TRUE(contains(written, "Vaged_XN1 aged_gate_XN1 A DC -0.031\n"
                                "XN1 Y aged_gate_XN1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"))
      << written;
  EXPECT_TRUE(contains(written, "XP1 Y aged_gate_XP1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n")) << written;
  EXPECT_TRUE(contains(written, "* between the parts of one statement\n")) << written;
  EXPECT_FALSE(contains(written, "\n+")) << written;
}

TEST(AgedNetlist, ParametersWithSpacesAroundTheEqualsSign) {
  const std::string text =
      ".subckt pair A Y VDD VSS\n"
      "XN1 Y A VSS VSS sg13_lv_nmos w = 740.00n l=130.00n\n"
      "XP1 Y A VDD VDD sg13_lv_pmos\n"
      ".ends\n";
  auto written = fixed_source_subcircuit(subcircuit(text), pair_shifts(), kNmos, kPmos);
  EXPECT_TRUE(contains(written, "XN1 Y aged_gate_XN1 VSS VSS sg13_lv_nmos w = 740.00n l=130.00n\n")) << written;
  EXPECT_TRUE(contains(written, "XP1 Y aged_gate_XP1 VDD VDD sg13_lv_pmos\n")) << written;
}

// refusals

TEST(AgedNetlist, TransistorWithoutShiftIsRefused) {
  auto shifts = cell_shifts({{"XN1", {"nmos", 0.031}}});
  auto message = refusal(subcircuit(kPair), shifts);
  EXPECT_TRUE(contains(message, "pair") && contains(message, "XP1") && contains(message, "no entry")) << message;
}

TEST(AgedNetlist, ShiftWithoutTransistorIsRefused) {
  auto shifts = pair_shifts();
  shifts.transistors["XN2"] = shifts.transistors["XN1"];
  auto message = refusal(subcircuit(kPair), shifts);
  EXPECT_TRUE(contains(message, "pair") && contains(message, "XN2") && contains(message, "not in the netlist"))
      << message;

  // names are matched as the kit writes them
  auto lowered = cell_shifts({{"xn1", {"nmos", 0.031}}, {"XP1", {"pmos", 0.047}}});
  message = refusal(subcircuit(kPair), lowered);
  EXPECT_TRUE(contains(message, "XN1") && contains(message, "no entry")) << message;
}

TEST(AgedNetlist, ForeignDeviceIsRefused) {
  const std::string text =
      ".subckt antenna A VDD VSS\n"
      "XD1 VSS A dantenna l=780n w=780n m=1\n"
      ".ends\n";
  auto message = refusal(subcircuit(text), cell_shifts({{"XD1", {"nmos", 0.01}}}));
  EXPECT_TRUE(contains(message, "antenna") && contains(message, "XD1") && contains(message, "dantenna")) << message;

  // a near miss of the kit's device name
  const std::string high_voltage =
      ".subckt pair A Y VDD VSS\n"
      "XN1 Y A VSS VSS sg13_hv_nmos w=740.00n l=450.00n\n"
      ".ends\n";
  message = refusal(subcircuit(high_voltage), cell_shifts({{"XN1", {"nmos", 0.01}}}));
  EXPECT_TRUE(contains(message, "XN1") && contains(message, "sg13_hv_nmos")) << message;
}

TEST(AgedNetlist, KindAgainstDeviceIsRefused) {
  auto swapped = cell_shifts({{"XN1", {"pmos", 0.031}}, {"XP1", {"pmos", 0.047}}});
  auto message = refusal(subcircuit(kPair), swapped);
  EXPECT_TRUE(contains(message, "pair") && contains(message, "XN1") && contains(message, "sg13_lv_nmos")) << message;

  swapped = cell_shifts({{"XN1", {"nmos", 0.031}}, {"XP1", {"nmos", 0.047}}});
  message = refusal(subcircuit(kPair), swapped);
  EXPECT_TRUE(contains(message, "pair") && contains(message, "XP1") && contains(message, "sg13_lv_pmos")) << message;
}

TEST(AgedNetlist, AddedNameClashIsRefused) {
  const std::string net_clash =
      ".subckt pair A Y VDD VSS\n"
      "XN1 Y A aged_gate_XN1 VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
      "R1 aged_gate_XN1 VSS 1k\n"
      ".ends\n";
  auto message = refusal(subcircuit(net_clash), pair_shifts());
  EXPECT_TRUE(contains(message, "pair") && contains(message, "aged_gate_XN1")) << message;

  // ngspice folds case, so a port that differs only in case still clashes
  const std::string port_clash =
      ".subckt pair A Y VDD VSS AGED_GATE_XP1\n"
      "XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
      ".ends\n";
  message = refusal(subcircuit(port_clash), pair_shifts());
  EXPECT_TRUE(contains(message, "XP1") && contains(message, "aged_gate_XP1")) << message;

  const std::string element_clash =
      ".subckt pair A Y VDD VSS\n"
      "XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
      "Vaged_XN1 Y VSS 0\n"
      ".ends\n";
  message = refusal(subcircuit(element_clash), pair_shifts());
  EXPECT_TRUE(contains(message, "Vaged_XN1")) << message;
}

TEST(AgedNetlist, NodeCountOtherThanFourIsRefused) {
  const std::string three =
      ".subckt pair A Y VDD VSS\n"
      "XN1 Y A VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
      ".ends\n";
  auto message = refusal(subcircuit(three), pair_shifts());
  EXPECT_TRUE(contains(message, "XN1") && contains(message, "3 nodes")) << message;

  const std::string five =
      ".subckt pair A Y VDD VSS\n"
      "XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      "XP1 Y A VDD VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
      ".ends\n";
  message = refusal(subcircuit(five), pair_shifts());
  EXPECT_TRUE(contains(message, "XP1") && contains(message, "5 nodes")) << message;
}

TEST(AgedNetlist, GarbledCellsAreRefused) {
  const std::string twice =
      ".subckt pair A Y VDD VSS\n"
      "XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      "xn1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      "XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
      ".ends\n";
  EXPECT_TRUE(contains(refusal(subcircuit(twice), pair_shifts()), "twice"));

  const std::string element =
      ".subckt pair A Y VDD VSS\n"
      "MN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      ".ends\n";
  EXPECT_TRUE(contains(refusal(subcircuit(element), cell_shifts({{"MN1", {"nmos", 0.01}}})), "MN1"));

  const std::string nested =
      ".subckt pair A Y VDD VSS\n"
      ".subckt inner B\n"
      "XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
      ".ends\n";
  EXPECT_TRUE(contains(refusal(subcircuit(nested), pair_shifts()), ".subckt inner"));

  auto unended = subcircuit(kPair);
  unended.text = unended.text.substr(0, unended.text.find(".ends"));
  EXPECT_TRUE(contains(refusal(unended, pair_shifts()), ".ends"));

  auto renamed = subcircuit(kPair);
  renamed.name = "other";
  EXPECT_TRUE(contains(refusal(renamed, pair_shifts()), ".subckt other"));

  auto leading = subcircuit(kPair);
  leading.text = "+ A\n" + leading.text;
  EXPECT_TRUE(contains(refusal(leading, pair_shifts()), "continuation"));

  auto nan = pair_shifts();
  nan.transistors["XP1"].shift_v = std::nan("");
  EXPECT_TRUE(contains(refusal(subcircuit(kPair), nan), "XP1"));

  EXPECT_THROW(fixed_source_subcircuit(subcircuit(kPair), pair_shifts(), kNmos, kNmos), AgedNetlistError);
  EXPECT_THROW(fixed_source_subcircuit(subcircuit(kPair), pair_shifts(), "", kPmos), AgedNetlistError);
}

// the kit's latch through the file writer

std::vector<std::pair<std::string, std::string>> transistors_of(const std::string& text) {
  std::vector<std::pair<std::string, std::string>> result;
  for (const auto& line : lines(text)) {
    auto parts = words(line);
    if (parts.size() > 5 && parts[0][0] == 'X') result.emplace_back(parts[0], parts[5] == kNmos ? "nmos" : "pmos");
  }
  return result;
}

Dvth latch_dvth(const kit::Kit& kit, const fs::path& file) {
  auto latch = kit::find_subcircuit(kit.netlist, "sg13g2_dlhrq_1");
  CellShifts shifts;
  shifts.stored = "either";
  int i = 0;
  for (const auto& [name, kind] : transistors_of(latch.text)) {
    // a distinct value for each, so that a transistor given its neighbour's shift shows
    TransistorShift shift;
    shift.kind = kind;
    shift.shift_v = 0.001 * ++i;
    shift.segment_shifts_v = {shift.shift_v / 2, shift.shift_v};
    shifts.transistors[name] = shift;
  }
  Dvth dvth;
  dvth.kit = kit.name;
  dvth.corner = "tt";
  dvth.aged_corner = "tt_aged";
  dvth.profile_file = "idle_then_burst.prof";
  dvth.profile_sha256 = std::string(64, '0');
  dvth.ensemble_file = "ensemble.json";
  dvth.ensemble_sha256 = std::string(64, '1');
  dvth.table_size = 256;
  dvth.segments = {"idle", "burst"};
  dvth.cells["sg13g2_dlhrq_1"] = shifts;
  write_dvth(dvth, file);
  return read_dvth(file);
}

TEST(AgedNetlist, LatchOfTheKit) {
  auto kit = kit::load("ihp-sg13g2", kKits);
  auto folder = fresh_folder("latch");
  auto dvth = latch_dvth(kit, folder / "dvth.json");
  ASSERT_EQ(dvth.cell("sg13g2_dlhrq_1").transistors.size(), 20u);

  write_aged_netlists(kit, dvth, {"sg13g2_dlhrq_1"}, folder / "tt_aged");
  auto file = folder / "tt_aged" / "sg13g2_dlhrq_1.sp";
  ASSERT_TRUE(fs::exists(file));
  EXPECT_FALSE(fs::exists(folder / "tt_aged" / "sg13g2_dlhrq_1.sp.partial"));
  auto written = read(file);
  auto out = lines(written);
  ASSERT_GT(out.size(), 2u);

  // one comment line, then only the subcircuit
  EXPECT_EQ(out[0].rfind("* ", 0), 0u) << out[0];
  EXPECT_TRUE(contains(out[0], "forecastlib") && contains(out[0], "generated") &&
              contains(out[0], dvth.sha256) && contains(out[0], "not to be edited"))
      << out[0];
  for (std::size_t i = 1; i < out.size(); ++i) EXPECT_NE(out[i].rfind("*", 0), 0u) << out[i];

  auto latch = kit::find_subcircuit(kit.netlist, "sg13g2_dlhrq_1");
  EXPECT_EQ(out[1], lines(latch.text).front());
  EXPECT_EQ(out.back(), ".ends");
  auto reread = kit::find_subcircuit(file, "sg13g2_dlhrq_1");
  EXPECT_EQ(reread.ports, latch.ports);
  EXPECT_EQ(reread.ports, (std::vector<std::string>{"Q", "D", "GATE", "RESET_B", "VDD", "VSS"}));
  expect_gates_through_one_source(latch.text, written, dvth.cell("sg13g2_dlhrq_1"));

  // the writer alone, without the file
  EXPECT_EQ(fixed_source_subcircuit(latch, dvth.cell("sg13g2_dlhrq_1"), kit.nmos.name, kit.pmos.name),
            written.substr(written.find('\n') + 1));
}

TEST(AgedNetlist, WriterRefusesBeforeWritingAny) {
  auto kit = kit::load("ihp-sg13g2", kKits);
  auto folder = fresh_folder("refusals");
  auto dvth = latch_dvth(kit, folder / "dvth.json");
  auto out = folder / "tt_aged";

  // a cell without shifts, after one that has them
  EXPECT_THROW(write_aged_netlists(kit, dvth, {"sg13g2_dlhrq_1", "sg13g2_dfrbpq_1"}, out), DvthError);
  EXPECT_FALSE(fs::exists(out / "sg13g2_dlhrq_1.sp"));

  // shifts for a cell the kit lacks
  auto unknown = dvth;
  unknown.cells["sg13g2_no_such_cell"] = dvth.cells.at("sg13g2_dlhrq_1");
  EXPECT_THROW(write_aged_netlists(kit, unknown, {"sg13g2_no_such_cell"}, out), kit::Error);

  // the latch's shifts given to the flip-flop
  auto borrowed = dvth;
  borrowed.cells["sg13g2_dfrbpq_1"] = dvth.cells.at("sg13g2_dlhrq_1");
  EXPECT_THROW(write_aged_netlists(kit, borrowed, {"sg13g2_dfrbpq_1"}, out), AgedNetlistError);

  auto other_kit = dvth;
  other_kit.kit = "sky130A";
  EXPECT_THROW(write_aged_netlists(kit, other_kit, {"sg13g2_dlhrq_1"}, out), AgedNetlistError);

  auto unread = dvth;
  unread.sha256.clear();
  EXPECT_THROW(write_aged_netlists(kit, unread, {"sg13g2_dlhrq_1"}, out), AgedNetlistError);
  unread.sha256 = dvth.sha256.substr(1);
  EXPECT_THROW(write_aged_netlists(kit, unread, {"sg13g2_dlhrq_1"}, out), AgedNetlistError);
  unread.sha256 = dvth.sha256.substr(1) + "g";
  EXPECT_THROW(write_aged_netlists(kit, unread, {"sg13g2_dlhrq_1"}, out), AgedNetlistError);

  EXPECT_THROW(write_aged_netlists(kit, dvth, {}, out), AgedNetlistError);
  EXPECT_FALSE(fs::exists(out) && !fs::is_empty(out));
}

// the physics, in ngspice on this path alone

std::map<std::string, double> printed_values(const std::string& output) {
  std::map<std::string, double> values;
  for (const auto& line : lines(output)) {
    auto parts = words(line);
    if (parts.size() != 3 || parts[1] != "=") continue;
    try {
      values[parts[0]] = std::stod(parts[2]);
    } catch (const std::exception&) {
    }
  }
  return values;
}

std::string shell_word(const std::string& text) { return "'" + text + "'"; }

TEST(AgedNetlist, ShiftedDevicesConductLess) {
  auto kit = kit::load("ihp-sg13g2", kKits);
  const auto& corner = kit.corner("tt");
  const double vdd = 1.2;
  const double shift = 0.050;

  auto devices = [](const std::string& name) {
    return ".subckt " + name + " ND NG PD PG VDD VSS\n" +
           "XN1 ND NG VSS VSS sg13_lv_nmos w=1.0u l=130.00n ng=1 m=1\n" +
           "XP1 PD PG VDD VDD sg13_lv_pmos w=1.0u l=130.00n ng=1 m=1\n" + ".ends\n";
  };
  auto shifted = fixed_source_subcircuit(subcircuit(devices("pair_shifted")),
                                         cell_shifts({{"XN1", {"nmos", shift}}, {"XP1", {"pmos", shift}}}),
                                         kit.nmos.name, kit.pmos.name);
  auto unshifted = fixed_source_subcircuit(subcircuit(devices("pair_unshifted")),
                                           cell_shifts({{"XN1", {"nmos", 0.0}}, {"XP1", {"pmos", 0.0}}}),
                                           kit.nmos.name, kit.pmos.name);

  // Each copy has its own drains. The nMOS drain sits at VDD and the pMOS drain at ground, so both
  // see |V_DS| = |V_GS| = 1.2 V. The last copy is the fresh pair with both gates 50 mV weaker.
  std::ostringstream deck;
  deck << "* fixed gate sources against plain devices\n"
       << ".lib " << kit.model_lib.string() << ' ' << corner.section << '\n'
       << ".temp " << corner.temp << '\n'
       << devices("pair") << shifted << unshifted << "Vdd vdd 0 " << vdd << '\n'
       << "Vweak_n weak_n 0 " << vdd - shift << '\n'
       << "Vweak_p weak_p 0 " << shift << '\n';
  struct Copy {
    std::string name, nmos_gate, pmos_gate, subckt;
  };
  const std::vector<Copy> copies = {{"fresh", "vdd", "0", "pair"},
                                    {"shifted", "vdd", "0", "pair_shifted"},
                                    {"unshifted", "vdd", "0", "pair_unshifted"},
                                    {"weak", "weak_n", "weak_p", "pair"}};
  for (const auto& copy : copies) {
    deck << "X" << copy.name << " nd_" << copy.name << ' ' << copy.nmos_gate << " pd_" << copy.name << ' '
         << copy.pmos_gate << " vdd 0 " << copy.subckt << '\n';
    deck << "Vn_" << copy.name << " nd_" << copy.name << " 0 " << vdd << '\n';
    deck << "Vp_" << copy.name << " pd_" << copy.name << " 0 0\n";
  }
  deck << ".control\nset numdgt=12\nop\nprint";
  for (const auto& copy : copies) deck << " i(vn_" << copy.name << ") i(vp_" << copy.name << ")";
  deck << "\n.endc\n.end\n";

  auto folder = fresh_folder("physics");
  fs::copy_file(kit.spiceinit, folder / ".spiceinit");
  {
    std::ofstream out(folder / "devices.sp");
    out << deck.str();
  }
  std::string command = "cd " + shell_word(folder.string()) + " && PDK_ROOT=" + shell_word(kit.root.parent_path().string()) +
                        " PDK=" + shell_word(kit.pdk) + " ngspice -b devices.sp 2>&1";
  auto run = test::run_command(command);
  ASSERT_EQ(run.status, 0) << deck.str() << run.output;
  auto values = printed_values(run.output);

  std::map<std::string, double> nmos, pmos;
  for (const auto& copy : copies) {
    auto n = values.find("i(vn_" + copy.name + ")");
    auto p = values.find("i(vp_" + copy.name + ")");
    ASSERT_TRUE(n != values.end() && p != values.end()) << "no current printed for " << copy.name << '\n'
                                                         << deck.str() << run.output;
    // current into the nMOS drain leaves its source's positive node, the pMOS current enters its own
    nmos[copy.name] = -n->second;
    pmos[copy.name] = p->second;
  }
  std::cout << "nMOS drain current fresh " << nmos["fresh"] << " A, shifted " << nmos["shifted"] << " A\n"
            << "pMOS drain current fresh " << pmos["fresh"] << " A, shifted " << pmos["shifted"] << " A\n";

  for (auto* currents : {&nmos, &pmos}) {
    auto& current = *currents;
    SCOPED_TRACE(currents == &nmos ? "nMOS" : "pMOS");
    EXPECT_GT(current["fresh"], 10e-6);
    EXPECT_LT(current["shifted"], current["fresh"]);
    EXPECT_GT(current["shifted"], 0.5 * current["fresh"]);
    // a zero source changes nothing, and the shift is exactly a weaker gate
    EXPECT_NEAR(current["unshifted"], current["fresh"], 1e-6 * current["fresh"]);
    EXPECT_NEAR(current["shifted"], current["weak"], 1e-6 * current["fresh"]);
  }
}

}  // namespace
}  // namespace fl::aging
