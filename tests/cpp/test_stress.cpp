// Cell logic and device stress tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/stress.hpp"

namespace {

using jiwear::DeviceType;
using jiwear::Subcircuit;
using jiwear::Supplies;
using jiwear::Transistor;

const Supplies kSky130{{"VPWR", "VPB"}, {"VGND", "VNB"}};

Transistor nmos(const std::string& name, const std::string& drain, const std::string& gate,
                const std::string& source) {
  return {name, drain, gate, source, "VNB", "sky130_fd_pr__nfet_01v8", DeviceType::nmos, 150.0, 650.0, 1};
}

Transistor pmos(const std::string& name, const std::string& drain, const std::string& gate,
                const std::string& source) {
  return {name, drain, gate, source, "VPB", "sky130_fd_pr__pfet_01v8_hvt", DeviceType::pmos, 150.0, 1000.0, 1};
}

// Topology of sky130_fd_sc_hd__nand3_2 as extracted: nMOS stack A-B-C from Y to VGND, pMOS in parallel
Subcircuit nand3() {
  Subcircuit cell;
  cell.name = "sky130_fd_sc_hd__nand3_2";
  cell.ports = {"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.transistors = {
      nmos("X0", "VGND", "C", "a_277_47"),     pmos("X1", "VPWR", "B", "Y"),
      nmos("X2", "a_277_47", "C", "VGND"),     pmos("X3", "Y", "B", "VPWR"),
      pmos("X4", "VPWR", "A", "Y"),            nmos("X5", "a_27_47", "A", "Y"),
      nmos("X6", "a_27_47", "B", "a_277_47"),  pmos("X7", "VPWR", "C", "Y"),
      pmos("X8", "Y", "C", "VPWR"),            nmos("X9", "a_277_47", "B", "a_27_47"),
      pmos("X10", "Y", "A", "VPWR"),           nmos("X11", "Y", "A", "a_27_47"),
  };
  return cell;
}

Subcircuit nor2() {
  Subcircuit cell;
  cell.name = "nor2";
  cell.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.transistors = {
      pmos("XP1", "VPWR", "A", "mid"),
      pmos("XP2", "mid", "B", "Y"),
      nmos("XN1", "Y", "A", "VGND"),
      nmos("XN2", "Y", "B", "VGND"),
  };
  return cell;
}

Subcircuit inverter() {
  Subcircuit cell;
  cell.name = "inv";
  cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.transistors = {pmos("XP", "Y", "A", "VPWR"), nmos("XN", "Y", "A", "VGND")};
  return cell;
}

// Two inverters in series, with the internal net X between them
Subcircuit buffer() {
  Subcircuit cell;
  cell.name = "buf";
  cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.transistors = {
      pmos("XP1", "X", "A", "VPWR"),
      nmos("XN1", "X", "A", "VGND"),
      pmos("XP2", "Y", "X", "VPWR"),
      nmos("XN2", "Y", "X", "VGND"),
  };
  return cell;
}

// Inverting mux with two tristate inverters and an internal inverter on the select, Y = !(S ? A1 : A0)
Subcircuit mux2i() {
  Subcircuit cell;
  cell.name = "mux2i";
  cell.ports = {"A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.transistors = {
      pmos("XPS", "S_N", "S", "VPWR"),      nmos("XNS", "S_N", "S", "VGND"),
      pmos("XP0A", "p0", "A0", "VPWR"),     pmos("XP0S", "Y", "S", "p0"),
      nmos("XN0S", "Y", "S_N", "n0"),       nmos("XN0A", "n0", "A0", "VGND"),
      pmos("XP1A", "p1", "A1", "VPWR"),     pmos("XP1S", "Y", "S_N", "p1"),
      nmos("XN1S", "Y", "S", "n1"),         nmos("XN1A", "n1", "A1", "VGND"),
  };
  return cell;
}

// The internal net X is pulled low through a pass device when A is high and floats otherwise, yet it drives Y.
Subcircuit floating_gate() {
  Subcircuit cell;
  cell.name = "floating_gate";
  cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.transistors = {
      nmos("XPASS", "X", "A", "VGND"),
      pmos("XP", "Y", "X", "VPWR"),
      nmos("XN", "Y", "X", "VGND"),
  };
  return cell;
}

const jiwear::DeviceStress& find_device(const std::vector<jiwear::DeviceStress>& stresses,
                                        const std::string& name) {
  for (const auto& stress : stresses) {
    if (stress.name == name) return stress;
  }
  throw std::runtime_error("no device " + name);
}

}  // namespace

TEST(Stress, Nand3LevelsForEveryVector) {
  const auto cell = nand3();
  for (int vector = 0; vector < 8; ++vector) {
    const bool a = (vector & 1) != 0;
    const bool b = (vector & 2) != 0;
    const bool c = (vector & 4) != 0;
    const auto levels = jiwear::evaluate_cell(cell, kSky130, {{"A", a}, {"B", b}, {"C", c}});
    std::cout << "  A=" << a << " B=" << b << " C=" << c << ": Y=" << levels.at("Y")
              << " a_27_47=" << levels.at("a_27_47") << " a_277_47=" << levels.at("a_277_47") << std::endl;
    EXPECT_EQ(levels.at("Y"), (a && b && c) ? 0 : 1);
    EXPECT_EQ(levels.at("VPWR"), 1);
    EXPECT_EQ(levels.at("VNB"), 0);
    EXPECT_EQ(levels.at("A"), a ? 1 : 0);
  }

  // The stack nodes float when every input is low.
  const auto low = jiwear::evaluate_cell(cell, kSky130, {{"A", false}, {"B", false}, {"C", false}});
  EXPECT_EQ(low.at("a_27_47"), -1);
  EXPECT_EQ(low.at("a_277_47"), -1);
}

TEST(Stress, Nand3DutyZeroStressesPmosOnly) {
  const auto stresses = jiwear::device_stress(nand3(), kSky130, {"A", "B", "C"}, 0.0);
  ASSERT_EQ(stresses.size(), 12U);
  for (const auto& stress : stresses) {
    EXPECT_EQ(stress.gate_high_probability, 0.0) << stress.name;
    EXPECT_EQ(stress.duty, stress.type == DeviceType::pmos ? 1.0 : 0.0) << stress.name;
  }
}

TEST(Stress, Nand3DutyOneStressesNmosOnly) {
  const auto stresses = jiwear::device_stress(nand3(), kSky130, {"A", "B", "C"}, 1.0);
  ASSERT_EQ(stresses.size(), 12U);
  for (const auto& stress : stresses) {
    EXPECT_EQ(stress.gate_high_probability, 1.0) << stress.name;
    EXPECT_EQ(stress.duty, stress.type == DeviceType::nmos ? 1.0 : 0.0) << stress.name;
  }
}

TEST(Stress, Nand3HalfDuty) {
  const auto cell = nand3();
  const auto stresses = jiwear::device_stress(cell, kSky130, {"A", "B", "C"}, 0.5);
  for (const auto& stress : stresses) EXPECT_EQ(stress.duty, 0.5) << stress.name;

  // Y is low only for A = B = C = 1.
  const auto probability = jiwear::net_high_probability(cell, kSky130, {"A", "B", "C"}, 0.3);
  std::cout << "  P(Y) at 0.3 = " << probability.at("Y") << std::endl;
  EXPECT_NEAR(probability.at("Y"), 1.0 - 0.3 * 0.3 * 0.3, 1e-15);
  EXPECT_EQ(probability.at("A"), 0.3);
  EXPECT_EQ(probability.at("VPWR"), 1.0);
  EXPECT_EQ(probability.at("VGND"), 0.0);

  // Stack nodes that float in some vector get no probability.
  EXPECT_EQ(probability.count("a_27_47"), 0U);
}

TEST(Stress, BufferInternalNetHasInverseSense) {
  const auto cell = buffer();
  for (double duty : {0.0, 0.2, 1.0}) {
    const auto probability = jiwear::net_high_probability(cell, kSky130, {"A"}, duty);
    EXPECT_NEAR(probability.at("X"), 1.0 - duty, 1e-15);
    EXPECT_NEAR(probability.at("Y"), duty, 1e-15);

    const auto stresses = jiwear::device_stress(cell, kSky130, {"A"}, duty);
    std::cout << "  duty " << duty << ":";
    for (const auto& stress : stresses) std::cout << " " << stress.name << "=" << stress.duty;
    std::cout << std::endl;
    EXPECT_NEAR(find_device(stresses, "XN1").duty, duty, 1e-15);
    EXPECT_NEAR(find_device(stresses, "XP1").duty, 1.0 - duty, 1e-15);
    EXPECT_NEAR(find_device(stresses, "XN2").duty, 1.0 - duty, 1e-15);
    EXPECT_NEAR(find_device(stresses, "XP2").duty, duty, 1e-15);
    EXPECT_EQ(find_device(stresses, "XN2").gate, "X");
  }
}

TEST(Stress, MuxSelectInverterResolvesByIteration) {
  const auto cell = mux2i();
  const std::vector<std::string> inputs = {"A0", "A1", "S"};
  for (int vector = 0; vector < 8; ++vector) {
    const bool a0 = (vector & 1) != 0;
    const bool a1 = (vector & 2) != 0;
    const bool s = (vector & 4) != 0;
    const auto levels = jiwear::evaluate_cell(cell, kSky130, {{"A0", a0}, {"A1", a1}, {"S", s}});
    EXPECT_EQ(levels.at("S_N"), s ? 0 : 1);
    EXPECT_EQ(levels.at("Y"), (s ? a1 : a0) ? 0 : 1) << "A0=" << a0 << " A1=" << a1 << " S=" << s;
  }

  const double duty = 0.2;
  const auto probability = jiwear::net_high_probability(cell, kSky130, inputs, duty);
  std::cout << "  P(S_N) = " << probability.at("S_N") << ", P(Y) = " << probability.at("Y") << std::endl;
  EXPECT_NEAR(probability.at("S_N"), 1.0 - duty, 1e-15);
  EXPECT_NEAR(probability.at("Y"), 1.0 - duty, 1e-15);

  const auto stresses = jiwear::device_stress(cell, kSky130, inputs, duty);
  EXPECT_NEAR(find_device(stresses, "XN0S").duty, 1.0 - duty, 1e-15);
  EXPECT_NEAR(find_device(stresses, "XP1S").duty, duty, 1e-15);
  EXPECT_NEAR(find_device(stresses, "XN1S").duty, duty, 1e-15);
  EXPECT_NEAR(find_device(stresses, "XP0S").duty, 1.0 - duty, 1e-15);
}

TEST(Stress, FloatingGateNetFails) {
  const auto cell = floating_gate();
  const auto levels = jiwear::evaluate_cell(cell, kSky130, {{"A", false}});
  EXPECT_EQ(levels.at("X"), -1);
  EXPECT_EQ(levels.at("Y"), -1);

  try {
    jiwear::net_high_probability(cell, kSky130, {"A"}, 0.5);
    ADD_FAILURE() << "a floating gate net was accepted";
  } catch (const std::runtime_error& error) {
    const std::string message = error.what();
    std::cout << "  " << message << std::endl;
    EXPECT_NE(message.find("gate net X"), std::string::npos) << message;
    EXPECT_NE(message.find("A=0"), std::string::npos) << message;
  }
  EXPECT_THROW(jiwear::device_stress(cell, kSky130, {"A"}, 0.0), std::runtime_error);

  // At duty 1 the floating vector has no weight.
  const auto probability = jiwear::net_high_probability(cell, kSky130, {"A"}, 1.0);
  EXPECT_EQ(probability.at("X"), 0.0);
}

TEST(Stress, FightingNetIsUndecided) {
  Subcircuit cell = inverter();
  cell.name = "fight";
  cell.transistors.push_back(nmos("XHOLD", "Y", "VPWR", "VGND"));
  const auto levels = jiwear::evaluate_cell(cell, kSky130, {{"A", false}});
  EXPECT_EQ(levels.at("Y"), -1);
  EXPECT_EQ(jiwear::evaluate_cell(cell, kSky130, {{"A", true}}).at("Y"), 0);
}

TEST(Stress, LibertyFunctions) {
  const auto nand = jiwear::liberty_function(nand3(), kSky130, {"A", "B", "C"}, "Y");
  const auto nor = jiwear::liberty_function(nor2(), kSky130, {"A", "B"}, "Y");
  const auto inv = jiwear::liberty_function(inverter(), kSky130, {"A"}, "Y");
  const auto mux = jiwear::liberty_function(mux2i(), kSky130, {"A0", "A1", "S"}, "Y");
  std::cout << "  nand3 " << nand << "\n  nor2 " << nor << "\n  inv " << inv << "\n  mux2i " << mux << std::endl;
  EXPECT_EQ(nand, "(!A) | (!B) | (!C)");
  EXPECT_EQ(nor, "(!A & !B)");
  EXPECT_EQ(inv, "(!A)");
  EXPECT_EQ(mux, "(!A0 & !S) | (!A1 & S)");
  EXPECT_EQ(jiwear::liberty_function(buffer(), kSky130, {"A"}, "Y"), "(A)");
}

TEST(Stress, InputOrderDoesNotChangeFunction) {
  EXPECT_EQ(jiwear::liberty_function(nor2(), kSky130, {"A", "B"}, "Y"),
            jiwear::liberty_function(nor2(), kSky130, {"B", "A"}, "Y"));
  EXPECT_EQ(jiwear::liberty_function(nand3(), kSky130, {"C", "A", "B"}, "Y"),
            jiwear::liberty_function(nand3(), kSky130, {"A", "B", "C"}, "Y"));
  EXPECT_EQ(jiwear::liberty_function(mux2i(), kSky130, {"S", "A1", "A0"}, "Y"),
            jiwear::liberty_function(mux2i(), kSky130, {"A0", "A1", "S"}, "Y"));

  // Probabilities do not depend on the order either.
  const auto forward = jiwear::net_high_probability(mux2i(), kSky130, {"A0", "A1", "S"}, 0.3);
  const auto backward = jiwear::net_high_probability(mux2i(), kSky130, {"S", "A1", "A0"}, 0.3);
  ASSERT_EQ(forward.size(), backward.size());
  for (const auto& [net, value] : forward) EXPECT_NEAR(backward.at(net), value, 1e-15) << net;
}

TEST(Stress, LibertyFunctionRefusesFloatingOrConstantOutput) {
  EXPECT_THROW(jiwear::liberty_function(floating_gate(), kSky130, {"A"}, "Y"), std::runtime_error);

  Subcircuit tie;
  tie.name = "tie";
  tie.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  tie.transistors = {pmos("XP", "Y", "VGND", "VPWR"), nmos("XN", "unused", "A", "VGND")};
  EXPECT_THROW(jiwear::liberty_function(tie, kSky130, {"A"}, "Y"), std::runtime_error);

  EXPECT_THROW(jiwear::liberty_function(nand3(), kSky130, {"A", "B", "C"}, "Z"), std::invalid_argument);
  EXPECT_THROW(jiwear::liberty_function(nand3(), kSky130, {"A", "B", "C"}, "A"), std::invalid_argument);
}

TEST(Stress, BadArgumentsFail) {
  const auto cell = nand3();
  const std::vector<std::string> inputs = {"A", "B", "C"};
  EXPECT_THROW(jiwear::net_high_probability(cell, kSky130, inputs, std::nextafter(1.0, 2.0)),
               std::invalid_argument);
  EXPECT_THROW(jiwear::net_high_probability(cell, kSky130, inputs, std::nextafter(0.0, -1.0)),
               std::invalid_argument);
  EXPECT_THROW(jiwear::net_high_probability(cell, kSky130, {"A", "B", "A"}, 0.5), std::invalid_argument);
  EXPECT_THROW(jiwear::net_high_probability(cell, kSky130, {"A", "B", "D"}, 0.5), std::invalid_argument);
  EXPECT_THROW(jiwear::net_high_probability(cell, kSky130, {}, 0.5), std::invalid_argument);
  EXPECT_THROW(jiwear::evaluate_cell(cell, kSky130, {{"VPWR", true}}), std::invalid_argument);

  // Supply names of another kit leave the cell without power or ground.
  const Supplies other{{"VDD"}, {"VSS"}};
  EXPECT_THROW(jiwear::evaluate_cell(cell, other, {{"A", true}, {"B", true}, {"C", true}}),
               std::invalid_argument);
  const Supplies crossed{{"VPWR", "VGND"}, {"VGND", "VNB"}};
  EXPECT_THROW(jiwear::evaluate_cell(cell, crossed, {{"A", true}, {"B", true}, {"C", true}}),
               std::invalid_argument);
}

namespace {

// An inverter on A into a NAND with B, and an output inverter; X1 has m = 2
Subcircuit two_stage() {
  const std::string root = JIWEAR_SOURCE_DIR;
  return jiwear::read_subcircuit(root + "/tests/cases/reference_shifts/case_two_stage.spice", "case_two_stage",
                                 {{"sky130_fd_pr__nfet_01v8", DeviceType::nmos},
                                  {"sky130_fd_pr__pfet_01v8_hvt", DeviceType::pmos}},
                                 jiwear::LengthUnit::micrometre);
}

TEST(TransistorShifts, MultiplierCountsAsTheTotalArea) {
  // X1 of case_two_stage: pMOS on A, W 640 nm, L 150 nm, m = 2. At DF 0.7 its device duty is 0.3.
  //   one finger:  Nt = 150 * 640 * 4e-3 = 384, eta = 9000 / 96000 = 0.09375 mV
  //   total area:  Nt = 768, eta = 0.046875 mV, so sigma = eta sqrt(2 Nt pbar) is 1/sqrt(2) of one finger's
  //   and the mean Nt eta pbar = 36 pbar mV is the same
  Subcircuit cell = two_stage();
  auto rows = jiwear::transistor_shifts(cell, kSky130, {"A", "B"}, 0.7, 1e8);
  const jiwear::TransistorShift* x1 = nullptr;
  for (const auto& row : rows)
    if (row.device->name == "X1") x1 = &row;
  ASSERT_NE(x1, nullptr);
  ASSERT_EQ(x1->device->multiplier, 2);
  EXPECT_NEAR(x1->stress.duty, 0.3, 1e-12);

  double pbar = jiwear::bti::mean_capture_probability(0.3, 1e8, jiwear::bti::default_parameters());
  double sigma_total = 0.046875 * std::sqrt(2.0 * 768.0 * pbar);
  double sigma_finger = 0.09375 * std::sqrt(2.0 * 384.0 * pbar);
  std::cout << "  X1 at device duty 0.3: pbar " << pbar << ", mean " << x1->moments.mean_mv << " mV (hand "
            << 36.0 * pbar << "), sigma " << x1->moments.sigma_mv << " mV (total area " << sigma_total
            << ", one finger " << sigma_finger << ")" << std::endl;
  EXPECT_NEAR(x1->moments.trap_count, 768.0, 1e-9);
  EXPECT_NEAR(x1->moments.mean_mv, 36.0 * pbar, 1e-9);
  EXPECT_NEAR(x1->moments.sigma_mv, sigma_total, 1e-9);
  EXPECT_NEAR(sigma_total * std::sqrt(2.0), sigma_finger, 1e-9);

  // X7 has the same size and m = 1
  for (const auto& row : rows)
    if (row.device->name == "X7") {
      EXPECT_NEAR(row.moments.trap_count, 384.0, 1e-9);
    }
  EXPECT_EQ(rows.size(), cell.transistors.size());
}

TEST(TransistorShifts, ZeroStressTimeGivesNoShift) {
  Subcircuit cell = two_stage();
  for (const auto& row : jiwear::transistor_shifts(cell, kSky130, {"A", "B"}, 0.5, 0.0)) {
    EXPECT_EQ(row.moments.mean_mv, 0.0) << row.device->name;
    EXPECT_EQ(row.moments.sigma_mv, 0.0) << row.device->name;
  }
  EXPECT_THROW(jiwear::transistor_shifts(cell, kSky130, {"A", "B"}, 0.5, -1.0), std::invalid_argument);
}

}  // namespace

namespace {

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::vector<jiwear::Flavour> kSky130Flavours{{"sky130_fd_pr__nfet_01v8", DeviceType::nmos},
                                                   {"sky130_fd_pr__pfet_01v8_hvt", DeviceType::pmos}};
const std::vector<std::string> kMuxInputs = {"A0", "A1", "S"};

Subcircuit kit_cell(const std::string& path, const std::string& name) {
  return jiwear::read_subcircuit(kRoot + "/" + path, name, kSky130Flavours, jiwear::LengthUnit::micrometre);
}

Subcircuit buf8() { return kit_cell("tests/fixtures/sky130_fd_sc_hd__buf_8.spice", "sky130_fd_sc_hd__buf_8"); }

Subcircuit mux2i1() {
  return kit_cell("tests/fixtures/sky130_fd_sc_hd__mux2i_1.spice", "sky130_fd_sc_hd__mux2i_1");
}

std::size_t group_holding(const std::vector<jiwear::GroupInfo>& groups, const std::string& device) {
  for (std::size_t index = 0; index < groups.size(); ++index) {
    const auto& names = groups[index].devices;
    if (std::find(names.begin(), names.end(), device) != names.end()) return index;
  }
  throw std::runtime_error("no group holds " + device);
}

TEST(Stress, Buf8StagesAtDutyPointThree) {
  // a_27_47# = !A, so P(a_27_47# high) = 1 - 0.3 = 0.7 and P(X high) = 1 - 0.7 = 0.3.
  // Output stage (gate a_27_47#): nMOS 0.7, pMOS 1 - 0.7 = 0.3. Input stage (gate A): nMOS 0.3, pMOS 0.7.
  const Subcircuit cell = buf8();
  ASSERT_EQ(cell.transistors.size(), 22U);
  const auto probability = jiwear::net_high_probability(cell, kSky130, {"A"}, 0.3);
  std::cout << "  P(a_27_47#) = " << probability.at("a_27_47#") << ", P(X) = " << probability.at("X") << std::endl;
  EXPECT_NEAR(probability.at("a_27_47#"), 0.7, 1e-15);
  EXPECT_NEAR(probability.at("X"), 0.3, 1e-15);

  // Count the stages by gate and type
  const auto stresses = jiwear::device_stress(cell, kSky130, {"A"}, 0.3);
  std::map<std::string, int> count;
  for (const auto& stress : stresses) {
    const bool nmos = stress.type == DeviceType::nmos;
    ++count[stress.gate + (nmos ? " nmos" : " pmos")];
    if (stress.gate == "a_27_47#") {
      EXPECT_NEAR(stress.duty, nmos ? 0.7 : 0.3, 1e-15) << stress.name;
    } else {
      EXPECT_EQ(stress.gate, "A") << stress.name;
      EXPECT_NEAR(stress.duty, nmos ? 0.3 : 0.7, 1e-15) << stress.name;
    }
  }
  for (const auto& [key, devices] : count) std::cout << "  " << key << ": " << devices << std::endl;
  EXPECT_EQ(count["a_27_47# nmos"], 8);
  EXPECT_EQ(count["a_27_47# pmos"], 8);
  EXPECT_EQ(count["A nmos"], 3);
  EXPECT_EQ(count["A pmos"], 3);

  // Check that the shift rows carry the same device duty
  for (const auto& row : jiwear::transistor_shifts(cell, kSky130, {"A"}, 0.3, 1e8)) {
    EXPECT_NEAR(row.stress.duty, find_device(stresses, row.device->name).duty, 1e-15) << row.device->name;
  }
}

TEST(Stress, Mux2i1SelectInverterAtDutyPointThree) {
  // a_283_205# = !S, so P(a_283_205# high) = 1 - 0.3 = 0.7.
  // X4 pMOS on a_283_205#: 1 - 0.7 = 0.3. X5 nMOS on a_283_205#: 0.7.
  // X0, X1 pMOS on S: 1 - 0.3 = 0.7. X3, X6 nMOS on S: 0.3.
  // Y = !(S ? A1 : A0): P(Y high) = P(S=0) P(A0=0) + P(S=1) P(A1=0) = 0.7 * 0.7 + 0.3 * 0.7 = 0.49 + 0.21 = 0.7.
  const Subcircuit cell = mux2i1();
  for (int vector = 0; vector < 8; ++vector) {
    const bool a0 = (vector & 1) != 0;
    const bool a1 = (vector & 2) != 0;
    const bool s = (vector & 4) != 0;
    const auto levels = jiwear::evaluate_cell(cell, kSky130, {{"A0", a0}, {"A1", a1}, {"S", s}});
    EXPECT_EQ(levels.at("a_283_205#"), s ? 0 : 1);
    EXPECT_EQ(levels.at("Y"), (s ? a1 : a0) ? 0 : 1) << "A0=" << a0 << " A1=" << a1 << " S=" << s;
  }

  const auto probability = jiwear::net_high_probability(cell, kSky130, kMuxInputs, 0.3);
  std::cout << "  P(a_283_205#) = " << probability.at("a_283_205#") << ", P(Y) = " << probability.at("Y")
            << std::endl;
  EXPECT_NEAR(probability.at("a_283_205#"), 0.7, 1e-15);
  EXPECT_NEAR(probability.at("Y"), 0.7, 1e-15);

  const auto stresses = jiwear::device_stress(cell, kSky130, kMuxInputs, 0.3);
  std::cout << "  duty 0.3:";
  for (const auto& stress : stresses) std::cout << " " << stress.name << "=" << stress.duty;
  std::cout << std::endl;
  const std::map<std::string, double> expected = {{"X0", 0.7}, {"X1", 0.7}, {"X3", 0.3},
                                                  {"X4", 0.3}, {"X5", 0.7}, {"X6", 0.3}};
  for (const auto& [name, duty] : expected) EXPECT_NEAR(find_device(stresses, name).duty, duty, 1e-15) << name;
  EXPECT_EQ(find_device(stresses, "X4").gate, "a_283_205#");
  EXPECT_EQ(find_device(stresses, "X5").gate, "a_283_205#");
}

TEST(Stress, Mux2i1SelectInverterAndSwitchShiftApart) {
  // Every mux2i_1 device is a single finger, so each group mean is its own device's shift.
  const Subcircuit netlist = mux2i1();
  jiwear::CellResult cell;
  cell.cell = netlist.name;
  cell.vdd = 1.8;
  cell.groups = jiwear::transistor_groups(netlist, kRoot + "/tests/cases/arc_model/sky130hd_tt_fits.json");
  ASSERT_EQ(cell.groups.size(), netlist.transistors.size());

  // Split the select inverter from the select switches on gate S
  const std::size_t inverter_pmos = group_holding(cell.groups, "X0");
  const std::size_t inverter_nmos = group_holding(cell.groups, "X6");
  const std::size_t switch_pmos = group_holding(cell.groups, "X1");
  const std::size_t switch_nmos = group_holding(cell.groups, "X3");
  for (std::size_t index : {inverter_pmos, inverter_nmos, switch_pmos, switch_nmos}) {
    std::cout << "  group " << cell.groups[index].name << ": gate " << cell.groups[index].gate << std::endl;
    EXPECT_EQ(cell.groups[index].gate, "S");
    EXPECT_EQ(cell.groups[index].devices.size(), 1U);
  }
  EXPECT_NE(inverter_pmos, switch_pmos);
  EXPECT_NE(inverter_nmos, switch_nmos);
  EXPECT_EQ(cell.groups[inverter_pmos].type, DeviceType::pmos);
  EXPECT_EQ(cell.groups[switch_pmos].type, DeviceType::pmos);
  EXPECT_EQ(cell.groups[inverter_nmos].type, DeviceType::nmos);
  EXPECT_EQ(cell.groups[switch_nmos].type, DeviceType::nmos);

  // Read the means in both orders
  for (const auto& [inverter_v, switch_v] : {std::pair{0.03, 0.05}, std::pair{0.05, 0.03}}) {
    std::map<std::string, double> shifts;
    for (const auto& device : netlist.transistors) shifts[device.name] = 0.0;
    shifts["X0"] = inverter_v;
    shifts["X1"] = switch_v;
    const std::vector<double> means = jiwear::group_shifts(cell, shifts);
    ASSERT_EQ(means.size(), cell.groups.size());
    std::cout << "  X0 " << inverter_v * 1e3 << " mV, X1 " << switch_v * 1e3 << " mV -> "
              << means[inverter_pmos] * 1e3 << " mV, " << means[switch_pmos] * 1e3 << " mV" << std::endl;
    EXPECT_NEAR(means[inverter_pmos], inverter_v, 1e-15);
    EXPECT_NEAR(means[switch_pmos], switch_v, 1e-15);
    EXPECT_EQ(means[inverter_nmos], 0.0);
    EXPECT_EQ(means[switch_nmos], 0.0);
  }
}

TEST(Stress, Mux2i1WithoutSelectPullUpFails) {
  const Subcircuit cell = kit_cell("tests/cases/stress/mux2i_1_no_x0.spice", "sky130_fd_sc_hd__mux2i_1");
  ASSERT_EQ(cell.transistors.size(), 9U);

  // a_283_205# floats for S = 0 and is pulled low for S = 1
  EXPECT_EQ(jiwear::evaluate_cell(cell, kSky130, {{"A0", false}, {"A1", false}, {"S", false}}).at("a_283_205#"), -1);
  EXPECT_EQ(jiwear::evaluate_cell(cell, kSky130, {{"A0", false}, {"A1", false}, {"S", true}}).at("a_283_205#"), 0);

  // Refuse the floating gate net of X4 and X5
  try {
    jiwear::net_high_probability(cell, kSky130, kMuxInputs, 0.3);
    ADD_FAILURE() << "a floating gate net was accepted";
  } catch (const std::runtime_error& error) {
    const std::string message = error.what();
    std::cout << "  " << message << std::endl;
    EXPECT_NE(message.find("gate net a_283_205#"), std::string::npos) << message;
    EXPECT_NE(message.find("S=0"), std::string::npos) << message;
  }
  EXPECT_THROW(jiwear::device_stress(cell, kSky130, kMuxInputs, 0.3), std::runtime_error);
  EXPECT_THROW(jiwear::transistor_shifts(cell, kSky130, kMuxInputs, 0.3, 1e8), std::runtime_error);

  // At duty 1 the vectors with S = 0 have no weight.
  const auto probability = jiwear::net_high_probability(cell, kSky130, kMuxInputs, 1.0);
  EXPECT_EQ(probability.at("a_283_205#"), 0.0);
}

}  // namespace
