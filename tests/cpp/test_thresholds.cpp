// Transistor thresholds under stress
#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/stress.hpp"
#include "jiwear/thresholds.hpp"

namespace {

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kKit = "tests/cases/kit/calculator.toml";
const std::string kCell = "sky130_fd_sc_hd__nand3_2";

class ThresholdsTest : public ::testing::Test {
 protected:
  void SetUp() override {
    kit = jiwear::read_kit(kRoot + "/" + kKit, kRoot);
    cell = kit.cell(kCell);
    subcircuit = jiwear::read_subcircuit(kit.path(kit.extracted, kCell), kCell, kit.flavours, kit.length_unit);
    ASSERT_FALSE(subcircuit.transistors.empty());
  }

  jiwear::Kit kit;
  jiwear::CellConfig cell;
  jiwear::Subcircuit subcircuit;
};

TEST_F(ThresholdsTest, AgedSigmaIsProcessAndBtiInQuadrature) {
  auto rows = jiwear::transistor_thresholds(kit, cell, subcircuit, 0.5, 1e8);
  auto shifts = jiwear::transistor_shifts(subcircuit, kit.supplies, cell.inputs, 0.5, 1e8);
  ASSERT_EQ(rows.size(), shifts.size());

  // compare each row with the AT-B moments in V
  for (std::size_t i = 0; i < rows.size(); ++i) {
    double bti = shifts[i].moments.sigma_mv * 1e-3;
    EXPECT_EQ(rows[i].device, shifts[i].device);
    EXPECT_GT(bti, 0.0) << rows[i].device->name;
    EXPECT_EQ(rows[i].mean_v, shifts[i].moments.mean_mv * 1e-3) << rows[i].device->name;
    EXPECT_EQ(rows[i].bti_sigma_v, bti) << rows[i].device->name;
    EXPECT_EQ(rows[i].aged_sigma_v, std::sqrt(bti * bti + 0.01 * 0.01)) << rows[i].device->name;
    EXPECT_EQ(rows[i].fresh_sigma_v, 0.01) << rows[i].device->name;
  }
  std::cout << "  " << rows.front().device->name << " at DF 0.5 after 1e8 s: mean " << rows.front().mean_v * 1e3
            << " mV, BTI sigma " << rows.front().bti_sigma_v * 1e3 << " mV, aged sigma "
            << rows.front().aged_sigma_v * 1e3 << " mV" << std::endl;

  // The fresh libraries took sqrt(bti^2 * 0 + process^2), which must stay the process sigma bit for bit.
  for (const auto& row : rows)
    EXPECT_EQ(row.fresh_sigma_v, std::sqrt(row.bti_sigma_v * row.bti_sigma_v * 0.0 +
                                           jiwear::process_sigma_v * jiwear::process_sigma_v));

  // check the maps by name
  std::map<std::string, double> means = jiwear::mean_shifts(rows);
  std::map<std::string, double> fresh = jiwear::threshold_sigmas(rows, false);
  std::map<std::string, double> aged = jiwear::threshold_sigmas(rows, true);
  ASSERT_EQ(means.size(), rows.size());
  ASSERT_EQ(fresh.size(), rows.size());
  ASSERT_EQ(aged.size(), rows.size());
  for (const auto& row : rows) {
    EXPECT_EQ(means.at(row.device->name), row.mean_v);
    EXPECT_EQ(fresh.at(row.device->name), row.fresh_sigma_v);
    EXPECT_EQ(aged.at(row.device->name), row.aged_sigma_v);
  }
}

TEST_F(ThresholdsTest, PmosAndNmosOnOneGateTakeComplementaryDuties) {
  const double duty = 0.3;
  auto rows = jiwear::transistor_thresholds(kit, cell, subcircuit, duty, 1e8);

  // pair every pMOS and nMOS on input A
  int pmos = 0, nmos = 0;
  for (const auto& row : rows) {
    if (row.device->gate != "A") continue;
    bool is_pmos = row.device->type == jiwear::DeviceType::pmos;
    EXPECT_NEAR(row.duty, is_pmos ? 1.0 - duty : duty, 1e-12) << row.device->name;
    ++(is_pmos ? pmos : nmos);
  }
  std::cout << "  gate A: " << pmos << " pMOS at DF " << 1.0 - duty << ", " << nmos << " nMOS at DF " << duty
            << std::endl;
  EXPECT_GT(pmos, 0);
  EXPECT_GT(nmos, 0);
}

TEST_F(ThresholdsTest, NoStressGivesZeroMeans) {
  auto rows = jiwear::transistor_thresholds(kit, cell, subcircuit, 0.0, 0.0);
  ASSERT_EQ(rows.size(), subcircuit.transistors.size());
  for (const auto& row : rows) {
    EXPECT_EQ(row.mean_v, 0.0) << row.device->name;
    EXPECT_FALSE(std::signbit(row.mean_v)) << row.device->name;
    EXPECT_EQ(row.aged_sigma_v, row.fresh_sigma_v) << row.device->name;
  }
  for (const auto& [name, mean] : jiwear::mean_shifts(rows)) EXPECT_EQ(mean, 0.0) << name;
  std::cout << "  " << rows.size() << " transistors at DF 0 and 0 s, every mean 0" << std::endl;
}

TEST_F(ThresholdsTest, GarbledStressIsRefused) {
  // an input that the subcircuit lacks
  jiwear::CellConfig garbled = cell;
  garbled.inputs = {"A", "B", "D"};
  std::string message = jiwear::testing::any_failure_of(
      [&] { jiwear::transistor_thresholds(kit, garbled, subcircuit, 0.5, 1e8); });
  std::cout << "  input D: " << message << std::endl;
  jiwear::testing::expect_contains(message, "has no input port D");
  EXPECT_THROW(jiwear::transistor_thresholds(kit, garbled, subcircuit, 0.5, 1e8), std::invalid_argument);

  // a negative time and a duty factor past 1
  message = jiwear::testing::any_failure_of([&] { jiwear::transistor_thresholds(kit, cell, subcircuit, 0.5, -1.0); });
  std::cout << "  time -1 s: " << message << std::endl;
  EXPECT_THROW(jiwear::transistor_thresholds(kit, cell, subcircuit, 0.5, -1.0), std::invalid_argument);
  message = jiwear::testing::any_failure_of([&] { jiwear::transistor_thresholds(kit, cell, subcircuit, 1.5, 1e8); });
  std::cout << "  DF 1.5: " << message << std::endl;
  EXPECT_THROW(jiwear::transistor_thresholds(kit, cell, subcircuit, 1.5, 1e8), std::invalid_argument);
}

}  // namespace
