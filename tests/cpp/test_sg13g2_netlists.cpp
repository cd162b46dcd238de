// SG13G2 netlists read through the kit file
#include <gtest/gtest.h>

#include <cstdlib>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"

namespace {

using jiwear::DeviceType;
using jiwear::Kit;
using jiwear::Subcircuit;
using jiwear::Transistor;

const std::string kRoot = JIWEAR_SOURCE_DIR;

Kit sg13g2_kit() { return jiwear::read_kit(kRoot + "/kits/sg13g2.toml", kRoot); }

std::string fixture(const std::string& name) { return kRoot + "/tests/fixtures/netlist/" + name; }

std::string kit_netlist() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw std::runtime_error("PDK_ROOT is not set, so the kit netlist cannot be found");
  return std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

// Ports as the kit writes them: outputs, inputs, power, ground
std::vector<std::string> expected_ports(const Kit& kit, const std::string& cell) {
  const auto& config = kit.cell(cell);
  std::vector<std::string> ports = config.outputs;
  ports.insert(ports.end(), config.inputs.begin(), config.inputs.end());
  ports.insert(ports.end(), kit.supplies.power.begin(), kit.supplies.power.end());
  ports.insert(ports.end(), kit.supplies.ground.begin(), kit.supplies.ground.end());
  return ports;
}

const Transistor& device(const Subcircuit& circuit, const std::string& name) {
  for (const Transistor& transistor : circuit.transistors)
    if (transistor.name == name) return transistor;
  throw std::runtime_error("no transistor " + name + " in " + circuit.name);
}

int count(const Subcircuit& circuit, DeviceType type) {
  int total = 0;
  for (const Transistor& transistor : circuit.transistors)
    if (transistor.type == type) ++total;
  return total;
}

TEST(Sg13g2Netlists, ExtractedNor2) {
  Kit kit = sg13g2_kit();
  Subcircuit circuit = jiwear::read_subcircuit(fixture("sg13g2_nor2_1.extracted.spice"), "sg13g2_nor2_1",
                                               kit.flavours, kit.length_unit);
  std::cout << "  " << circuit.name << ": " << circuit.transistors.size() << " transistors, "
            << circuit.lines.size() << " lines" << std::endl;
  EXPECT_EQ(circuit.ports, expected_ports(kit, "sg13g2_nor2_1"));
  ASSERT_EQ(circuit.transistors.size(), 4u);
  EXPECT_EQ(count(circuit, DeviceType::nmos), 2);
  EXPECT_EQ(count(circuit, DeviceType::pmos), 2);

  // series pull-up on A then B
  const Transistor& x1 = device(circuit, "X1");
  EXPECT_EQ(x1.type, DeviceType::pmos);
  EXPECT_EQ(x1.gate, "A");
  EXPECT_DOUBLE_EQ(x1.width_nm, 1120.0);
  EXPECT_DOUBLE_EQ(x1.length_nm, 130.0);
  const Transistor& x2 = device(circuit, "X2");
  EXPECT_EQ(x2.type, DeviceType::nmos);
  EXPECT_EQ(x2.gate, "B");
  EXPECT_DOUBLE_EQ(x2.width_nm, 740.0);
}

TEST(Sg13g2Netlists, ExtractedMux2) {
  Kit kit = sg13g2_kit();
  Subcircuit circuit = jiwear::read_subcircuit(fixture("sg13g2_mux2_1.extracted.spice"), "sg13g2_mux2_1",
                                               kit.flavours, kit.length_unit);
  std::cout << "  " << circuit.name << ": " << circuit.transistors.size() << " transistors, "
            << circuit.lines.size() << " lines" << std::endl;
  EXPECT_EQ(circuit.ports, expected_ports(kit, "sg13g2_mux2_1"));
  ASSERT_EQ(circuit.transistors.size(), 12u);
  EXPECT_EQ(count(circuit, DeviceType::nmos), 6);
  EXPECT_EQ(count(circuit, DeviceType::pmos), 6);
  for (const Transistor& transistor : circuit.transistors) EXPECT_DOUBLE_EQ(transistor.length_nm, 130.0);

  // select inverter and one switch, each with its own width
  const Transistor& x3 = device(circuit, "X3");
  EXPECT_EQ(x3.type, DeviceType::nmos);
  EXPECT_EQ(x3.gate, "S");
  EXPECT_DOUBLE_EQ(x3.width_nm, 550.0);
  const Transistor& x2 = device(circuit, "X2");
  EXPECT_EQ(x2.type, DeviceType::pmos);
  EXPECT_DOUBLE_EQ(x2.width_nm, 840.0);
  const Transistor& x0 = device(circuit, "X0");
  EXPECT_EQ(x0.gate, "A0");
  EXPECT_DOUBLE_EQ(x0.width_nm, 1000.0);
}

TEST(Sg13g2Netlists, KitCellPinsMatchTheKitNetlist) {
  Kit kit = sg13g2_kit();
  for (const auto& cell : kit.cells) {
    Subcircuit circuit = jiwear::read_subcircuit(kit_netlist(), cell.name, kit.flavours, kit.length_unit);
    std::cout << "  " << cell.name << ":";
    for (const auto& port : circuit.ports) std::cout << " " << port;
    std::cout << std::endl;
    EXPECT_EQ(circuit.ports, expected_ports(kit, cell.name)) << cell.name;
  }
}

TEST(Sg13g2Netlists, CellMissingFromTheFixtureFails) {
  Kit kit = sg13g2_kit();
  try {
    jiwear::read_subcircuit(fixture("sg13g2_mux2_1.extracted.spice"), "sg13g2_buf_4", kit.flavours, kit.length_unit);
    ADD_FAILURE() << "sg13g2_buf_4 was read from the mux2_1 netlist";
  } catch (const std::runtime_error& error) {
    std::cout << "  " << error.what() << std::endl;
    EXPECT_NE(std::string(error.what()).find("sg13g2_buf_4"), std::string::npos) << error.what();
  }
}

}  // namespace
