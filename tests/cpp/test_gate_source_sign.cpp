// Gate-source sign in ngspice
#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/netlist.hpp"
#include "jiwear/shifted.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::ArcPoint;
using jiwear::DeviceType;
using jiwear::PointResult;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kCell = "sky130_fd_sc_hd__nand3_2";

void print(const std::string& label, const PointResult& point) {
  std::cout << "  " << label << ": delay rise " << point.delay_rise_s * 1e12 << " ps, fall "
            << point.delay_fall_s * 1e12 << " ps" << std::endl;
}

TEST(GateSourceSign, ShiftSlowsTheMatchingEdge) {
  fs::path folder = fs::temp_directory_path() / ("jiwear_gate_source_sign_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);

  // unshifted copy and its shifted twin at 0 V
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  fs::path logic = folder / (kCell + ".spice");
  fs::copy_file(kRoot + "/tests/fixtures/netlist/sky130_fd_sc_hd__nand3_2.extracted.spice", logic);
  jiwear::Subcircuit cell = jiwear::read_subcircuit(logic.string(), kCell, kit.flavours, kit.length_unit);
  fs::path shifted = folder / (kCell + ".shifted.spice");
  jiwear::write_shifted_netlist(logic.string(), cell, {}, shifted.string(), "gate-source sign test");

  // shift sets
  std::map<std::string, double> nmos_shifted, pmos_shifted;
  for (const auto& device : cell.transistors)
    (device.type == DeviceType::nmos ? nmos_shifted : pmos_shifted)[device.name] = 0.08;
  ASSERT_EQ(nmos_shifted.size(), 6u);
  ASSERT_EQ(pmos_shifted.size(), 6u);

  // no shift first and last, so a lasting alter would show
  const double slew = 100e-12, load = 5e-15;
  std::vector<ArcPoint> points{{slew, load, {}}, {slew, load, nmos_shifted}, {slew, load, pmos_shifted}, {slew, load, {}}};
  jiwear::CharacteriseOptions options;
  options.workers = 1;
  options.work_folder = (folder / "work").string();
  std::vector<PointResult> results =
      jiwear::simulate_arc_points(kit, kit.corner("tt"), kit.cell(kCell), shifted.string(), logic.string(), "A", "Y",
                                  points, 3e-9, options, "gate_source_sign");
  ASSERT_EQ(results.size(), 4u);
  const PointResult& none = results[0];
  const PointResult& nmos = results[1];
  const PointResult& pmos = results[2];
  const PointResult& none_again = results[3];
  print("no shift", none);
  print("nMOS +80 mV", nmos);
  print("pMOS +80 mV", pmos);
  print("no shift again", none_again);

  // every run sets every gate source, so no shift outlasts its own run
  EXPECT_NEAR(none_again.delay_rise_s, none.delay_rise_s, 0.01e-12);
  EXPECT_NEAR(none_again.delay_fall_s, none.delay_fall_s, 0.01e-12);

  // nMOS shift slows the falling output
  double nmos_fall = nmos.delay_fall_s - none.delay_fall_s;
  double nmos_rise = nmos.delay_rise_s - none.delay_rise_s;
  std::cout << "  nMOS shift: fall " << nmos_fall * 1e12 << " ps, rise " << nmos_rise * 1e12 << " ps" << std::endl;
  EXPECT_GT(nmos_fall, 1e-12);
  EXPECT_LT(std::fabs(nmos_rise), 0.1 * nmos_fall);

  // pMOS shift slows the rising output
  double pmos_rise = pmos.delay_rise_s - none.delay_rise_s;
  double pmos_fall = pmos.delay_fall_s - none.delay_fall_s;
  std::cout << "  pMOS shift: rise " << pmos_rise * 1e12 << " ps, fall " << pmos_fall * 1e12 << " ps" << std::endl;
  EXPECT_GT(pmos_rise, 1e-12);
  EXPECT_LT(std::fabs(pmos_fall), 0.1 * pmos_rise);

  if (HasFailure()) std::cout << "  kept " << folder.string() << std::endl;
  else fs::remove_all(folder);
}

}  // namespace
