// Kit and limits reader tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <cstdlib>
#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/kit.hpp"

namespace {

using jiwear::DeviceType;
using jiwear::Kit;
using jiwear::LengthUnit;
using jiwear::read_kit;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kUnsetVariable = "JIWEAR_TEST_UNSET_VARIABLE";

std::string case_path(const std::string& name) { return kRoot + "/tests/cases/kit/" + name; }

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw std::runtime_error("PDK_ROOT is not set, so the kit paths cannot be expanded");
  return root;
}

using jiwear::testing::failure_of;

TEST(ReadKit, Sky130hd) {
  Kit kit = read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  std::cout << "  " << kit.name << ": " << kit.flavours.size() << " flavours, " << kit.cells.size() << " cells, "
            << kit.corners.size() << " corners" << std::endl;
  EXPECT_EQ(kit.name, "sky130hd");
  EXPECT_EQ(kit.library, "sky130_fd_sc_hd");
  EXPECT_EQ(kit.root, kRoot);
  EXPECT_EQ(kit.length_unit, LengthUnit::micrometre);
  EXPECT_EQ(kit.models, pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice");
  EXPECT_EQ(kit.spiceinit, pdk_root() + "/sky130A/libs.tech/combined/spinit");

  // flavours and supplies
  ASSERT_EQ(kit.flavours.size(), 2u);
  EXPECT_EQ(kit.flavours[0].model, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(kit.flavours[0].type, DeviceType::nmos);
  EXPECT_EQ(kit.flavours[1].model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(kit.flavours[1].type, DeviceType::pmos);
  EXPECT_EQ(kit.supplies.power, (std::vector<std::string>{"VPWR", "VPB"}));
  EXPECT_EQ(kit.supplies.ground, (std::vector<std::string>{"VGND", "VNB"}));

  // cells
  const auto& cell = kit.cell("sky130_fd_sc_hd__nand3_2");
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B", "C"}));
  EXPECT_EQ(cell.outputs, (std::vector<std::string>{"Y"}));
  EXPECT_EQ(kit.path(kit.extracted, cell.name), kRoot + "/build/extracted/sky130_fd_sc_hd__nand3_2.spice");

  // corners
  const auto& fresh = kit.corner("tt");
  EXPECT_FALSE(fresh.aged());
  EXPECT_EQ(fresh.process, "tt");
  EXPECT_DOUBLE_EQ(fresh.vdd, 1.8);
  EXPECT_DOUBLE_EQ(fresh.temp, 25.0);
  EXPECT_FALSE(fresh.bti_stress_s.has_value());
  const auto& aged = kit.corner("tt_aged");
  ASSERT_TRUE(aged.aged());
  EXPECT_DOUBLE_EQ(*aged.bti_duty, 0.5);
  ASSERT_TRUE(aged.bti_stress_s.has_value());
  EXPECT_DOUBLE_EQ(*aged.bti_stress_s, 1e8);
  EXPECT_DOUBLE_EQ(aged.vdd, 1.8);
  std::cout << "  tt_aged: duty " << *aged.bti_duty << ", " << *aged.bti_stress_s << " s" << std::endl;

  // processes
  EXPECT_EQ(kit.process(aged).section, "tt");
  EXPECT_EQ(kit.process(fresh).header,
            pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

TEST(ReadKit, Sg13g2) {
  Kit kit = read_kit(kRoot + "/kits/sg13g2.toml", kRoot);
  std::cout << "  " << kit.name << ": " << kit.flavours.size() << " flavours, " << kit.cells.size() << " cells, "
            << kit.corners.size() << " corners, " << kit.environment.size() << " environment variables" << std::endl;
  EXPECT_EQ(kit.name, "sg13g2");
  EXPECT_EQ(kit.library, "sg13g2_stdcell");
  EXPECT_EQ(kit.limits_path, "signoff/sg13g2.limits.toml");
  EXPECT_EQ(kit.length_unit, LengthUnit::metre);
  EXPECT_EQ(kit.models, pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
  EXPECT_EQ(kit.spiceinit, pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit");
  EXPECT_EQ(kit.lef, pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
  EXPECT_EQ(kit.environment, (std::map<std::string, std::string>{{"PDK", "ihp-sg13g2"}}));

  // flavours and supplies
  ASSERT_EQ(kit.flavours.size(), 2u);
  EXPECT_EQ(kit.flavours[0].model, "sg13_lv_nmos");
  EXPECT_EQ(kit.flavours[0].type, DeviceType::nmos);
  EXPECT_EQ(kit.flavours[1].model, "sg13_lv_pmos");
  EXPECT_EQ(kit.flavours[1].type, DeviceType::pmos);
  EXPECT_EQ(kit.supplies.power, (std::vector<std::string>{"VDD"}));
  EXPECT_EQ(kit.supplies.ground, (std::vector<std::string>{"VSS"}));

  // cells
  ASSERT_EQ(kit.cells.size(), 4u);
  EXPECT_EQ(kit.cell("sg13g2_nor2_1").inputs, (std::vector<std::string>{"A", "B"}));
  EXPECT_EQ(kit.cell("sg13g2_a21oi_1").inputs, (std::vector<std::string>{"A1", "A2", "B1"}));
  EXPECT_EQ(kit.cell("sg13g2_mux2_1").inputs, (std::vector<std::string>{"A0", "A1", "S"}));
  EXPECT_EQ(kit.cell("sg13g2_mux2_1").outputs, (std::vector<std::string>{"X"}));
  EXPECT_EQ(kit.cell("sg13g2_buf_4").outputs, (std::vector<std::string>{"X"}));
  EXPECT_EQ(kit.path(kit.extracted, "sg13g2_buf_4"), kRoot + "/build/extracted/sg13g2_buf_4.spice");

  // corners and the process behind them
  const auto& fresh = kit.corner("typ");
  EXPECT_FALSE(fresh.aged());
  EXPECT_DOUBLE_EQ(fresh.vdd, 1.2);
  EXPECT_DOUBLE_EQ(fresh.temp, 25.0);
  const auto& aged = kit.corner("typ_aged");
  ASSERT_TRUE(aged.aged());
  EXPECT_DOUBLE_EQ(*aged.bti_duty, 0.5);
  EXPECT_DOUBLE_EQ(*aged.bti_stress_s, 1e8);
  EXPECT_DOUBLE_EQ(aged.vdd, 1.2);
  EXPECT_EQ(kit.process(fresh).section, "mos_tt");
  EXPECT_EQ(kit.process(aged).header,
            pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
}

TEST(ReadKit, Sky130hdHasNoEnvironment) {
  Kit kit = read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  std::cout << "  " << kit.environment.size() << " environment variables" << std::endl;
  EXPECT_TRUE(kit.environment.empty());
}

TEST(ReadKit, EnvironmentValuesAreExpanded) {
  Kit kit = read_kit(case_path("environment_expanded.toml"), kRoot);
  for (const auto& [name, value] : kit.environment) std::cout << "  " << name << "=" << value << std::endl;
  EXPECT_EQ(kit.environment, (std::map<std::string, std::string>{{"KIT_HOME", pdk_root() + "/ihp-sg13g2"},
                                                                 {"PDK", "ihp-sg13g2"}}));
}

TEST(ReadKit, NumericEnvironmentValueThrows) {
  std::string message = failure_of([] { read_kit(case_path("environment_number.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("value of 'PDK' is not a string"), std::string::npos) << message;
}

TEST(ReadKit, EnvironmentOutsideATableThrows) {
  std::string message = failure_of([] { read_kit(case_path("environment_not_table.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("[environment] is not a table"), std::string::npos) << message;
}

TEST(ReadKit, EnvironmentNameWithASpaceThrows) {
  std::string message = failure_of([] { read_kit(case_path("environment_bad_name.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("'PDK NAME'"), std::string::npos) << message;
}

TEST(ReadKit, UnknownNamesThrow) {
  Kit kit = read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  std::cout << "  " << failure_of([&] { kit.corner("ff"); }) << std::endl;
  std::cout << "  " << failure_of([&] { kit.cell("sky130_fd_sc_hd__nand4_1"); }) << std::endl;
  jiwear::CornerConfig other = kit.corner("tt");
  other.process = "ss";
  std::cout << "  " << failure_of([&] { kit.process(other); }) << std::endl;
}

TEST(ReadKit, MissingKitFileThrows) {
  std::string message = failure_of([] { read_kit(case_path("nokit.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("nokit.toml"), std::string::npos) << message;
}

TEST(ReadKit, AgedCornerWithoutStressTimeThrows) {
  std::string message = failure_of([] { read_kit(case_path("no_stress_time.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("bti_stress_s"), std::string::npos) << message;
}

TEST(ReadKit, GarbledDutyThrows) {
  std::string message = failure_of([] { read_kit(case_path("garbled_duty.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("bti_duty"), std::string::npos) << message;
}

TEST(ReadKit, DutyPastOneThrows) {
  std::string message = failure_of([] { read_kit(case_path("duty_past_one.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("bti_duty"), std::string::npos) << message;
}

TEST(ReadKit, DutyOfExactlyOnePasses) {
  Kit kit = read_kit(case_path("full_duty.toml"), kRoot);
  const auto& aged = kit.corner("tt_aged");
  ASSERT_TRUE(aged.aged());
  std::cout << "  duty " << *aged.bti_duty << std::endl;
  EXPECT_DOUBLE_EQ(*aged.bti_duty, 1.0);
  EXPECT_DOUBLE_EQ(*aged.bti_stress_s, 1e8);
}

TEST(ReadKit, UnknownLengthUnitThrows) {
  std::string message = failure_of([] { read_kit(case_path("unknown_unit.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("furlong"), std::string::npos) << message;
}

TEST(ReadKit, PdkRootIsExpanded) {
  Kit kit = read_kit(case_path("full_duty.toml"), kRoot);
  std::cout << "  models " << kit.models << "\n  lef " << kit.lef << std::endl;
  EXPECT_EQ(kit.models, pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice");
  EXPECT_EQ(kit.lef, pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
  EXPECT_EQ(kit.models.find('$'), std::string::npos);
}

TEST(ReadKit, UnsetVariableThrows) {
  ::unsetenv(kUnsetVariable.c_str());
  std::string message = failure_of([] { read_kit(case_path("unset_variable.toml"), kRoot); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find(kUnsetVariable), std::string::npos) << message;
}

TEST(ExpandEnvironment, PlainAndBracedNames) {
  EXPECT_EQ(jiwear::expand_environment("$PDK_ROOT/sky130A"), pdk_root() + "/sky130A");
  EXPECT_EQ(jiwear::expand_environment("${PDK_ROOT}_x/sky130A"), pdk_root() + "_x/sky130A");
  EXPECT_EQ(jiwear::expand_environment("no variable"), "no variable");
}

TEST(ExpandEnvironment, GarbledReferencesThrow) {
  ::unsetenv(kUnsetVariable.c_str());
  for (const std::string& text : {"$" + kUnsetVariable + "/x", std::string("cost $"), std::string("$/x"),
                                 std::string("${PDK_ROOT/x"), std::string("${PDK_ROOT-x}")}) {
    try {
      std::string expanded = jiwear::expand_environment(text);
      ADD_FAILURE() << text << " was expanded to " << expanded;
    } catch (const std::runtime_error& error) {
      std::cout << "  " << text << ": " << error.what() << std::endl;
    }
  }
}

}  // namespace
