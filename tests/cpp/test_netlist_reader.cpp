// Netlist reader tests
#include <gtest/gtest.h>

#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/netlist.hpp"

namespace {

using jiwear::DeviceType;
using jiwear::Flavour;
using jiwear::LengthUnit;
using jiwear::Subcircuit;
using jiwear::Transistor;

const std::vector<Flavour> sky130_flavours = {{"sky130_fd_pr__nfet_01v8", DeviceType::nmos},
                                              {"sky130_fd_pr__pfet_01v8_hvt", DeviceType::pmos}};
const std::vector<Flavour> sg13g2_flavours = {{"sg13_lv_nmos", DeviceType::nmos}, {"sg13_lv_pmos", DeviceType::pmos}};

std::string fixture(const std::string& name) { return std::string(JIWEAR_SOURCE_DIR) + "/tests/fixtures/netlist/" + name; }
std::string case_file(const std::string& name) { return std::string(JIWEAR_SOURCE_DIR) + "/tests/cases/netlist/" + name; }

const Transistor& device(const Subcircuit& circuit, const std::string& name) {
  for (const Transistor& transistor : circuit.transistors) {
    if (transistor.name == name) return transistor;
  }
  throw std::runtime_error("no transistor " + name + " in " + circuit.name);
}

// Return the reader's message, failing the test when it does not throw
std::string failure(const std::string& path, const std::string& cell, const std::vector<Flavour>& flavours,
                    LengthUnit unit) {
  try {
    jiwear::read_subcircuit(path, cell, flavours, unit);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << path << " was read without an error";
  return "";
}

TEST(NetlistReader, Sky130ExtractedNand3) {
  Subcircuit circuit = jiwear::read_subcircuit(fixture("sky130_fd_sc_hd__nand3_2.extracted.spice"),
                                               "sky130_fd_sc_hd__nand3_2", sky130_flavours, LengthUnit::micrometre);
  EXPECT_EQ(circuit.name, "sky130_fd_sc_hd__nand3_2");
  EXPECT_EQ(circuit.ports, (std::vector<std::string>{"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(circuit.transistors.size(), 12u);
  EXPECT_EQ(circuit.lines.size(), 12u + 41u);

  const Transistor& x5 = device(circuit, "X5");
  EXPECT_EQ(x5.type, DeviceType::nmos);
  EXPECT_EQ(x5.model, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(x5.drain, "a_27_47");
  EXPECT_EQ(x5.gate, "A");
  EXPECT_EQ(x5.source, "Y");
  EXPECT_EQ(x5.bulk, "VNB");
  EXPECT_DOUBLE_EQ(x5.length_nm, 150.0);
  EXPECT_DOUBLE_EQ(x5.width_nm, 650.0);
  EXPECT_EQ(x5.multiplier, 1);

  const Transistor& x1 = device(circuit, "X1");
  EXPECT_EQ(x1.type, DeviceType::pmos);
  EXPECT_DOUBLE_EQ(x1.width_nm, 1000.0);
}

TEST(NetlistReader, Sky130KitNetlistWithScaleSuffix) {
  Subcircuit circuit = jiwear::read_subcircuit(fixture("sky130_fd_sc_hd__nand3_2.kit.spice"),
                                               "sky130_fd_sc_hd__nand3_2", sky130_flavours, LengthUnit::micrometre);
  ASSERT_EQ(circuit.transistors.size(), 12u);
  const Transistor& x0 = device(circuit, "X0");
  EXPECT_EQ(x0.drain, "a_277_47#");
  EXPECT_DOUBLE_EQ(x0.width_nm, 650.0);
  EXPECT_DOUBLE_EQ(x0.length_nm, 150.0);
  EXPECT_DOUBLE_EQ(device(circuit, "X1").width_nm, 1000.0);
}

TEST(NetlistReader, Sg13g2KitNor2) {
  Subcircuit circuit = jiwear::read_subcircuit(fixture("sg13g2_stdcell.cut.spice"), "sg13g2_nor2_1", sg13g2_flavours,
                                               LengthUnit::metre);
  EXPECT_EQ(circuit.ports, (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
  ASSERT_EQ(circuit.transistors.size(), 4u);

  const Transistor& xp0 = device(circuit, "XP0");
  EXPECT_EQ(xp0.type, DeviceType::pmos);
  EXPECT_EQ(xp0.model, "sg13_lv_pmos");
  EXPECT_EQ(xp0.gate, "A");
  EXPECT_DOUBLE_EQ(xp0.width_nm, 1120.0);
  EXPECT_DOUBLE_EQ(xp0.length_nm, 130.0);
  EXPECT_EQ(xp0.multiplier, 1);

  const Transistor& xn0 = device(circuit, "XN0");
  EXPECT_EQ(xn0.type, DeviceType::nmos);
  EXPECT_DOUBLE_EQ(xn0.width_nm, 740.0);
}

TEST(NetlistReader, Sg13g2KitBufferKeepsTotalFingerWidth) {
  Subcircuit circuit = jiwear::read_subcircuit(fixture("sg13g2_stdcell.cut.spice"), "sg13g2_buf_4", sg13g2_flavours,
                                               LengthUnit::metre);
  ASSERT_EQ(circuit.transistors.size(), 4u);
  EXPECT_DOUBLE_EQ(device(circuit, "XP1").width_nm, 4480.0);
  EXPECT_DOUBLE_EQ(device(circuit, "XN1").width_nm, 2960.0);
}

TEST(NetlistReader, Sg13g2ExtractedNor2) {
  Subcircuit circuit = jiwear::read_subcircuit(fixture("sg13g2_nor2_1.extracted.spice"), "sg13g2_nor2_1",
                                               sg13g2_flavours, LengthUnit::metre);
  ASSERT_EQ(circuit.transistors.size(), 4u);
  const Transistor& x1 = device(circuit, "X1");
  EXPECT_EQ(x1.type, DeviceType::pmos);
  EXPECT_DOUBLE_EQ(x1.width_nm, 1120.0);
  EXPECT_DOUBLE_EQ(x1.length_nm, 130.0);
  EXPECT_EQ(circuit.lines.size(), 4u + 12u);
}

TEST(NetlistReader, ContinuationsCommentsAndCase) {
  Subcircuit circuit =
      jiwear::read_subcircuit(case_file("edge_metre.spice"), "edge_metre", sg13g2_flavours, LengthUnit::metre);
  EXPECT_EQ(circuit.name, "edge_metre");
  ASSERT_EQ(circuit.transistors.size(), 3u);
  ASSERT_EQ(circuit.lines.size(), 6u);
  EXPECT_EQ(circuit.lines[0], "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l = 1.3e-07 m=2");
  EXPECT_EQ(circuit.lines[3], "VSH_XP1 B_shifted B DC 0");

  const Transistor& xn0 = device(circuit, "XN0");
  EXPECT_DOUBLE_EQ(xn0.length_nm, 130.0);
  EXPECT_DOUBLE_EQ(xn0.width_nm, 740.0);
  EXPECT_EQ(xn0.multiplier, 2);

  const Transistor& mp0 = device(circuit, "MP0");
  EXPECT_EQ(mp0.type, DeviceType::pmos);
  EXPECT_EQ(mp0.model, "sg13_lv_pmos");
  EXPECT_EQ(mp0.drain, "net$1");
  EXPECT_DOUBLE_EQ(mp0.width_nm, 1120.0);
  EXPECT_DOUBLE_EQ(mp0.length_nm, 130.0);

  const Transistor& xp1 = device(circuit, "XP1");
  EXPECT_EQ(xp1.gate, "B_shifted");
  EXPECT_DOUBLE_EQ(xp1.width_nm, 1120.0);
  EXPECT_EQ(xp1.multiplier, 1);
}

TEST(NetlistReader, MicrometreFormsInTheNamedCell) {
  Subcircuit circuit = jiwear::read_subcircuit(case_file("edge_micrometre.spice"), "edge_micrometre", sky130_flavours,
                                               LengthUnit::micrometre);
  ASSERT_EQ(circuit.transistors.size(), 3u);
  EXPECT_DOUBLE_EQ(device(circuit, "X0").width_nm, 420.0);
  EXPECT_DOUBLE_EQ(device(circuit, "X1").width_nm, 1000.0);
  EXPECT_DOUBLE_EQ(device(circuit, "X1").length_nm, 150.0);
  EXPECT_DOUBLE_EQ(device(circuit, "X2").width_nm, 1.0);
  EXPECT_EQ(device(circuit, "X2").multiplier, 3);
}

TEST(NetlistReader, TextAndFileAgree) {
  std::string text =
      ".subckt tiny A Y VGND VNB\n"
      "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
      ".ends\n";
  Subcircuit circuit = jiwear::parse_subcircuit(text, "tiny", sky130_flavours, LengthUnit::micrometre);
  ASSERT_EQ(circuit.transistors.size(), 1u);
  EXPECT_DOUBLE_EQ(circuit.transistors[0].width_nm, 650.0);
}

TEST(NetlistReader, MissingCellFails) {
  std::string message = failure(fixture("sg13g2_stdcell.cut.spice"), "sg13g2_nor2_2", sg13g2_flavours,
                                LengthUnit::metre);
  EXPECT_NE(message.find("no subcircuit sg13g2_nor2_2"), std::string::npos) << message;
}

TEST(NetlistReader, MissingFileFails) {
  std::string message = failure(case_file("absent.spice"), "edge_cell", sky130_flavours, LengthUnit::micrometre);
  EXPECT_NE(message.find("absent.spice"), std::string::npos) << message;
}

TEST(NetlistReader, KitFlavoursDoNotCross) {
  std::string message = failure(fixture("sg13g2_nor2_1.extracted.spice"), "sg13g2_nor2_1", sky130_flavours,
                                LengthUnit::metre);
  EXPECT_NE(message.find("sg13_lv_nmos is not a known device flavour"), std::string::npos) << message;
}

struct BadCase {
  std::string file;
  std::string expected;  // part of the message
};

void PrintTo(const BadCase& item, std::ostream* out) { *out << item.file; }

class NetlistReaderBad : public testing::TestWithParam<BadCase> {};

TEST_P(NetlistReaderBad, Fails) {
  const BadCase& bad = GetParam();
  std::string message = failure(case_file(bad.file), "edge_cell", sky130_flavours, LengthUnit::micrometre);
  std::cout << "  " << bad.file << ": " << message << "\n";
  EXPECT_NE(message.find(bad.file), std::string::npos) << message;
  EXPECT_NE(message.find(bad.expected), std::string::npos) << message;
}

INSTANTIATE_TEST_SUITE_P(
    Cases, NetlistReaderBad,
    testing::Values(
        BadCase{"unknown_flavour.spice", ":3: model sky130_fd_pr__nfet_01v8_lvt is not a known device flavour: X0 Y A"},
        BadCase{"missing_length.spice", ":3: transistor X0 has no l="},
        BadCase{"missing_width.spice", ":3: transistor X0 has no w="},
        BadCase{"garbled_width.spice", ":3: garbled number w=0.65x"},
        BadCase{"garbled_length.spice", ":3: garbled number l=0.1.5"},
        BadCase{"zero_width.spice", "w=0 is not a positive length"},
        BadCase{"multiplier_zero.spice", "m=0 is not a positive whole number"},
        BadCase{"multiplier_fraction.spice", "m=1.5 is not a positive whole number"},
        BadCase{"multiplier_huge.spice", "m=3e9 is not a positive whole number"},
        BadCase{"three_nodes.spice", "found 3 nodes"},
        BadCase{"diode.spice", ":3: element D0 is not a transistor"},
        BadCase{"duplicate_parameter.spice", "parameter w given twice"},
        BadCase{"duplicate_instance.spice", ":4: instance x0 appears twice"},
        BadCase{"nested_subckt.spice", ":4: subcircuit inner starts inside edge_cell"},
        BadCase{"ends_other_name.spice", ":4: .ends names other_cell"},
        BadCase{"no_ends.spice", "subcircuit edge_cell has no .ends"},
        BadCase{"end_before_ends.spice", "subcircuit edge_cell has no .ends"},
        BadCase{"orphan_continuation.spice", ":1: continuation line with nothing to continue"},
        BadCase{"twice_defined.spice", ":4: second definition of subcircuit edge_cell"}),
    [](const testing::TestParamInfo<BadCase>& info) {
      return info.param.file.substr(0, info.param.file.find('.'));
    });

}  // namespace
