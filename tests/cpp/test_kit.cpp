// Kit and limits reader tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <iostream>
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

std::string failure_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << "no error was raised";
  return "";
}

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
