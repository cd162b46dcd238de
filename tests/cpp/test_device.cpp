// Alpha-power fit and device sweep tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/device.hpp"
#include "jiwear/kit.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::AlphaPowerFit;
using jiwear::DeviceSize;
using jiwear::DeviceType;
using jiwear::fit_alpha_power;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const double kWidthOverLength = 650.0 / 150.0;

using jiwear::testing::failure_of;

using jiwear::testing::expect_contains;

struct Law {
  double vth, alpha, k;
};

// Alpha-power current above Vth with a small leakage floor below
double law_current(const Law& law, double vgs) {
  double overdrive = vgs - law.vth;
  return overdrive > 0 ? law.k * kWidthOverLength * std::pow(overdrive, law.alpha) + 1e-12 : 1e-12;
}

// Gate bias 0 to 1.8 V in 5 mV steps
std::vector<double> gate_grid() {
  std::vector<double> vgs;
  for (int i = 0; i <= 360; ++i) vgs.push_back(i * 0.005);
  return vgs;
}

std::vector<double> curve(const Law& law, const std::vector<double>& vgs) {
  std::vector<double> id;
  for (double v : vgs) id.push_back(law_current(law, v));
  return id;
}

void print(const std::string& label, const AlphaPowerFit& fit) {
  std::cout << "  " << label << ": Vth " << fit.vth_v * 1e3 << " mV, alpha " << fit.alpha << ", K "
            << fit.k_a_per_v_alpha << " A/V^alpha, rms " << fit.rms_relative * 100 << " %, " << fit.points
            << " points" << std::endl;
}

// Fit on curves of known law

TEST(AlphaPowerFit, RecoversExactCurve) {
  Law law{0.45, 1.3, 5e-5};
  std::vector<double> vgs = gate_grid();
  AlphaPowerFit fit = fit_alpha_power(vgs, curve(law, vgs), kWidthOverLength, 0.1);
  print("exact", fit);
  EXPECT_NEAR(fit.vth_v, law.vth, 1e-4);
  EXPECT_NEAR(fit.alpha, law.alpha, 1e-3);
  EXPECT_NEAR(fit.k_a_per_v_alpha / law.k, 1.0, 1e-3);
  EXPECT_LT(fit.rms_relative, 1e-5);
  EXPECT_GT(fit.points, 200);
}

TEST(AlphaPowerFit, RecoversCurveWithNoise) {
  Law law{0.45, 1.3, 5e-5};
  std::vector<double> vgs = gate_grid();
  std::vector<double> id = curve(law, vgs);
  std::mt19937 generator(7);
  std::normal_distribution<double> noise(0.0, 0.002);
  for (double& current : id) current *= 1.0 + noise(generator);
  AlphaPowerFit fit = fit_alpha_power(vgs, id, kWidthOverLength, 0.1);
  print("0.2 % noise", fit);
  EXPECT_NEAR(fit.vth_v, law.vth, 5e-3);
  EXPECT_NEAR(fit.alpha, law.alpha, 0.02);
  EXPECT_NEAR(fit.k_a_per_v_alpha / law.k, 1.0, 0.03);
  EXPECT_GT(fit.rms_relative, 0.001);
  EXPECT_LT(fit.rms_relative, 0.003);
}

TEST(AlphaPowerFit, TwoFlavoursInBothOrders) {
  const Law slow{0.40, 1.15, 6e-5};
  const Law steep{0.55, 1.65, 3e-5};
  std::vector<double> vgs = gate_grid();
  std::vector<Law> orders[2] = {{slow, steep}, {steep, slow}};
  std::vector<AlphaPowerFit> fits[2];
  for (int order = 0; order < 2; ++order) {
    for (const Law& law : orders[order]) {
      AlphaPowerFit fit = fit_alpha_power(vgs, curve(law, vgs), kWidthOverLength, 0.1);
      print("order " + std::to_string(order) + ", alpha " + std::to_string(law.alpha), fit);
      EXPECT_NEAR(fit.vth_v, law.vth, 1e-4);
      EXPECT_NEAR(fit.alpha, law.alpha, 1e-3);
      EXPECT_NEAR(fit.k_a_per_v_alpha / law.k, 1.0, 1e-3);
      fits[order].push_back(fit);
    }
  }
  EXPECT_EQ(fits[0][0].vth_v, fits[1][1].vth_v);
  EXPECT_EQ(fits[0][1].alpha, fits[1][0].alpha);
}

TEST(AlphaPowerFit, RegionFollowsCurrentBand) {
  // the same curve moved by 40 mV gives a threshold 40 mV higher on the same band
  Law law{0.45, 1.3, 5e-5};
  Law moved{0.49, 1.3, 5e-5};
  std::vector<double> vgs;
  for (int i = 0; i <= 380; ++i) vgs.push_back(i * 0.005);
  double reference = law_current(law, 1.8);
  jiwear::CurrentBand band{0.1 * reference, reference};
  AlphaPowerFit base = fit_alpha_power(vgs, curve(law, vgs), kWidthOverLength, band);
  AlphaPowerFit shifted = fit_alpha_power(vgs, curve(moved, vgs), kWidthOverLength, band);
  print("band, base", base);
  print("band, moved 40 mV", shifted);
  EXPECT_NEAR(shifted.vth_v - base.vth_v, 0.04, 1e-4);
  EXPECT_EQ(shifted.points, base.points);
}

// Curves that must be refused

TEST(AlphaPowerFit, LeakageOnlyCurveFails) {
  std::vector<double> vgs = gate_grid();
  std::vector<double> flat(vgs.size(), 1e-12);
  std::string message = failure_of([&] { fit_alpha_power(vgs, flat, kWidthOverLength, 0.1); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "no point above threshold");
}

TEST(AlphaPowerFit, CurrentBelowRegionFails) {
  std::vector<double> vgs = gate_grid();
  std::vector<double> low = curve({0.45, 1.3, 5e-5}, vgs);
  jiwear::CurrentBand band{1e-2, 2e-2};
  std::string message = failure_of([&] { fit_alpha_power(vgs, low, kWidthOverLength, band); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "no point above threshold");
}

TEST(AlphaPowerFit, ZeroCurrentFails) {
  std::vector<double> vgs = gate_grid();
  std::vector<double> zero(vgs.size(), 0.0);
  std::string message = failure_of([&] { fit_alpha_power(vgs, zero, kWidthOverLength, 0.1); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "no point above threshold");
}

TEST(AlphaPowerFit, SweepEndingBelowRegionTopFails) {
  std::vector<double> vgs = gate_grid();
  Law law{0.45, 1.3, 5e-5};
  double top = law_current(law, 1.8);
  jiwear::CurrentBand band{0.1 * top, 1.01 * top};
  std::string message = failure_of([&] { fit_alpha_power(vgs, curve(law, vgs), kWidthOverLength, band); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "below the top of the fit region");
}

TEST(AlphaPowerFit, FourPointsPassThreeFail) {
  Law law{0.45, 1.3, 5e-5};
  std::vector<double> vgs{0.0, 0.2, 0.4, 1.0, 1.2, 1.4, 1.6, 1.8};
  std::vector<double> id = curve(law, vgs);
  double top = id.back();

  // region from just under the fourth-last point, then from just over it
  AlphaPowerFit four = fit_alpha_power(vgs, id, kWidthOverLength, jiwear::CurrentBand{id[4] * 0.999, top});
  print("four points", four);
  EXPECT_EQ(four.points, 4);
  EXPECT_NEAR(four.alpha, law.alpha, 1e-3);
  jiwear::CurrentBand three{id[4] * 1.001, top};
  std::string message = failure_of([&] { fit_alpha_power(vgs, id, kWidthOverLength, three); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "3 points in the fit region");
}

TEST(AlphaPowerFit, EvaluationLimitReportsNoConvergence) {
  Law law{0.45, 1.3, 5e-5};
  std::vector<double> vgs = gate_grid();
  std::vector<double> id = curve(law, vgs);
  std::string message = failure_of([&] { fit_alpha_power(vgs, id, kWidthOverLength, 0.1, 2); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "did not converge");
}

TEST(AlphaPowerFit, GarbledCurvesFail) {
  std::vector<double> vgs{0.0, 0.5, 1.0, 1.5};
  for (auto [bad_vgs, bad_id, ratio] :
       {std::make_tuple(vgs, std::vector<double>{1e-12, 1e-6, 1e-4}, 1.0),
        std::make_tuple(std::vector<double>{0.0, 0.5, 0.5, 1.5}, std::vector<double>{1e-12, 1e-6, 1e-5, 1e-4}, 1.0),
        std::make_tuple(vgs, std::vector<double>{1e-12, 1e-6, NAN, 1e-4}, 1.0),
        std::make_tuple(vgs, std::vector<double>{1e-12, -1e-6, 1e-5, 1e-4}, 1.0),
        std::make_tuple(vgs, std::vector<double>{1e-12, 1e-6, 1e-5, 1e-4}, 0.0)}) {
    std::string message = failure_of([&] { fit_alpha_power(bad_vgs, bad_id, ratio, 0.1); });
    std::cout << "  " << message << std::endl;
    expect_contains(message, "alpha-power fit");
  }
}

// Shift slope and its bound

jiwear::FlavourFit flavour_with_slope(double slope) {
  jiwear::FlavourFit fit{};
  fit.model = "sky130_fd_pr__nfet_01v8";
  fit.type = DeviceType::nmos;
  fit.length_nm = 150;
  fit.width_nm = 650;
  for (double shift : jiwear::device_shifts()) fit.vth_by_shift[shift] = 0.7 + slope * shift;
  fit.shift_slope = jiwear::shift_slope(fit.vth_by_shift);
  fit.folder = "work/sky130_fd_pr__nfet_01v8_w650_l150";
  return fit;
}

TEST(ShiftSlope, LeastSquaresOverUnevenShifts) {
  std::map<double, double> vth{{0.0, 0.70}, {0.04, 0.741}, {0.08, 0.779}, {-0.04, 0.661}};
  double slope = jiwear::shift_slope(vth);
  std::cout << "  slope " << slope << std::endl;
  // least-squares sums about the means 0.02 V and 0.72025 V: Sxy = 0.0079, Sxx = 0.008
  EXPECT_NEAR(slope, 0.0079 / 0.008, 1e-12);
  EXPECT_NEAR(jiwear::shift_slope({{0.0, 0.5}, {0.08, 0.58}}), 1.0, 1e-12);
  std::string message = failure_of([] { jiwear::shift_slope({{0.0, 0.5}}); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "at least 2");
}

TEST(ShiftSlope, BoundIsTwoPercent) {
  for (double slope : {0.981, 1.0, 1.019}) {
    std::cout << "  slope " << slope << " passes" << std::endl;
    EXPECT_NO_THROW(jiwear::check_shift_slope(flavour_with_slope(slope)));
  }
  for (double slope : {0.979, 1.021, -1.0}) {
    std::string message = failure_of([&] { jiwear::check_shift_slope(flavour_with_slope(slope)); });
    std::cout << "  " << message << std::endl;
    expect_contains(message, "slope");
    expect_contains(message, "work/sky130_fd_pr__nfet_01v8_w650_l150/deck.sp");
  }
}

// Sweep folders written here, in the layout and raw format of the device deck

class SweepFolder : public jiwear::testing::FolderTest {
 protected:
  SweepFolder() : FolderTest("jiwear_device_") {}
  void SetUp() override {
    FolderTest::SetUp();
    corner.name = "tt";
    corner.process = "tt";
    corner.vdd = 1.8;
    corner.temp = 25;
  }

  static std::string text(double value) {
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
  }

  // ngspice binary raw file with time, v(g), the inner gate, v(d), i(vd)
  void write_raw(const fs::path& path, const std::vector<std::vector<double>>& rows) const {
    std::ofstream out(path, std::ios::binary);
    out << "Title: device sweep written by test_device\nDate: none\nPlotname: DC transfer characteristic\n"
        << "Flags: real\nNo. Variables: 5\nNo. Points: " << rows.size() << "\nVariables:\n"
        << "\t0\ttime\ttime\n\t1\tv(g)\tvoltage\n\t2\tv(xdut.sh_x0)\tvoltage\n\t3\tv(d)\tvoltage\n"
        << "\t4\ti(vd)\tcurrent\nBinary:\n";
    for (const auto& row : rows) out.write(reinterpret_cast<const char*>(row.data()), sizeof(double) * row.size());
  }

  // Every sweep of one device of the given law. An inner_sign of -1 flips the series source, and 0 leaves the
  // inner gate on the outer one, as a missed alter would.
  void write_sweeps(DeviceType type, const Law& law, double inner_sign = 1.0) const {
    bool nmos = type == DeviceType::nmos;
    std::vector<double> drains = nmos ? std::vector<double>{1.8, 0.9} : std::vector<double>{0.0, 0.9};
    for (double shift : jiwear::device_shifts())
      for (double drain : drains) {
        std::vector<std::vector<double>> rows;
        for (int i = 0; i <= 380; ++i) {
          double gate = nmos ? i * 0.005 : -0.1 + i * 0.005;
          double inner = gate + inner_sign * (nmos ? -shift : shift);
          double magnitude = nmos ? inner : 1.8 - inner;
          double current = law_current(law, magnitude) * (drain == 0.9 ? 0.8 : 1.0);
          rows.push_back({gate, gate, inner, drain, nmos ? -current : current});
        }
        write_raw(folder / ("sweep_" + text(shift) + "_" + text(drain) + ".raw"), rows);
      }
  }

  std::string deck_and_log() const {
    return (folder / "deck.sp").string() + ", log " + (folder / "deck.log").string();
  }

  jiwear::CornerConfig corner;
};

TEST_F(SweepFolder, ReadsAndFitsBothTypes) {
  Law law{0.45, 1.3, 5e-5};
  for (DeviceType type : {DeviceType::nmos, DeviceType::pmos}) {
    write_sweeps(type, law);
    DeviceSize size{type == DeviceType::nmos ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt", type,
                    150, 650, {"sky130_fd_sc_hd__nand3_2"}};
    jiwear::DeviceSweeps sweeps = jiwear::read_device_sweeps(folder.string(), corner, size);
    ASSERT_EQ(sweeps.saturation.size(), 4u);
    ASSERT_EQ(sweeps.half_drain.size(), 4u);
    EXPECT_NEAR(sweeps.saturation.at(0.0).vgs_v.back(), 1.9, 1e-9);
    jiwear::FlavourFit fit = jiwear::fit_flavour(size, sweeps, corner.vdd);
    print(size.model, fit.fit);
    std::cout << "  shift slope " << fit.shift_slope << std::endl;
    EXPECT_NEAR(fit.fit.vth_v, law.vth, 1e-4);
    EXPECT_NEAR(fit.fit.alpha, law.alpha, 1e-3);
    EXPECT_NEAR(fit.half_drain.alpha, law.alpha, 1e-3);
    EXPECT_NEAR(fit.shift_slope, 1.0, 1e-3);
    EXPECT_NEAR(fit.vth_by_shift.at(0.08) - fit.vth_by_shift.at(0.0), 0.08, 1e-4);
    EXPECT_NO_THROW(jiwear::check_shift_slope(fit));
    for (const auto& entry : fs::directory_iterator(folder)) fs::remove(entry.path());
  }
}

TEST_F(SweepFolder, WrongSeriesSignFailsSlopeCheck) {
  Law law{0.45, 1.3, 5e-5};
  for (DeviceType type : {DeviceType::nmos, DeviceType::pmos}) {
    write_sweeps(type, law, -1.0);
    DeviceSize size{type == DeviceType::nmos ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt", type,
                    150, 650, {}};

    // the sweeps read, and the slope gives the verdict
    jiwear::FlavourFit fit = jiwear::fit_flavour(size, jiwear::read_device_sweeps(folder.string(), corner, size),
                                                 corner.vdd);
    std::cout << "  " << size.model << " shift slope " << fit.shift_slope << std::endl;
    EXPECT_NEAR(fit.shift_slope, -1.0, 1e-3);
    std::string message = failure_of([&] { jiwear::check_shift_slope(fit); });
    std::cout << "  " << message << std::endl;
    expect_contains(message, "at slope -");
    expect_contains(message, deck_and_log());
    for (const auto& entry : fs::directory_iterator(folder)) fs::remove(entry.path());
  }
}

TEST_F(SweepFolder, InnerGateOnOuterGateFails) {
  write_sweeps(DeviceType::nmos, {0.45, 1.3, 5e-5}, 0.0);
  DeviceSize size{"sky130_fd_pr__nfet_01v8", DeviceType::nmos, 150, 650, {}};
  std::string message = failure_of([&] { jiwear::read_device_sweeps(folder.string(), corner, size); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "v(xdut.sh_x0) - v(g) is 0 V");
  expect_contains(message, deck_and_log());
}

TEST_F(SweepFolder, GarbledRawFails) {
  write_sweeps(DeviceType::nmos, {0.45, 1.3, 5e-5});
  std::ofstream(folder / "sweep_0.08_1.8.raw") << "this is not a raw file\n";
  DeviceSize size{"sky130_fd_pr__nfet_01v8", DeviceType::nmos, 150, 650, {}};
  std::string message = failure_of([&] { jiwear::read_device_sweeps(folder.string(), corner, size); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "sweep_0.08_1.8.raw");
  expect_contains(message, deck_and_log());
}

TEST_F(SweepFolder, TruncatedRawFails) {
  write_sweeps(DeviceType::pmos, {0.45, 1.3, 5e-5});
  fs::path raw = folder / "sweep_-0.04_0.9.raw";
  fs::resize_file(raw, fs::file_size(raw) - 12);
  DeviceSize size{"sky130_fd_pr__pfet_01v8_hvt", DeviceType::pmos, 150, 1000, {}};
  std::string message = failure_of([&] { jiwear::read_device_sweeps(folder.string(), corner, size); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "truncated");
  expect_contains(message, deck_and_log());
}

TEST_F(SweepFolder, MissingRawFails) {
  write_sweeps(DeviceType::nmos, {0.45, 1.3, 5e-5});
  fs::remove(folder / "sweep_0_0.9.raw");
  DeviceSize size{"sky130_fd_pr__nfet_01v8", DeviceType::nmos, 150, 650, {}};
  std::string message = failure_of([&] { jiwear::read_device_sweeps(folder.string(), corner, size); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "sweep_0_0.9.raw");
  expect_contains(message, deck_and_log());
}

// Sizes from the kit's cells

TEST(DeviceSizes, GroupsNand3ByFlavourAndSize) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  kit.extracted = "tests/fixtures/netlist/{cell}.extracted.spice";

  // nand3_2 alone, whatever else the kit file configures
  kit.cells.erase(std::remove_if(kit.cells.begin(), kit.cells.end(),
                                 [](const jiwear::CellConfig& cell) { return cell.name != "sky130_fd_sc_hd__nand3_2"; }),
                  kit.cells.end());
  ASSERT_EQ(kit.cells.size(), 1u);
  std::vector<DeviceSize> sizes = jiwear::device_sizes(kit);
  for (const auto& size : sizes)
    std::cout << "  " << size.model << " W " << size.width_nm << " nm L " << size.length_nm << " nm in "
              << size.cells.size() << " cell(s)" << std::endl;
  ASSERT_EQ(sizes.size(), 2u);
  EXPECT_EQ(sizes[0].model, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(sizes[0].type, DeviceType::nmos);
  EXPECT_NEAR(sizes[0].width_nm, 650, 1e-6);
  EXPECT_NEAR(sizes[0].length_nm, 150, 1e-6);
  EXPECT_EQ(sizes[1].model, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_NEAR(sizes[1].width_nm, 1000, 1e-6);
  EXPECT_EQ(sizes[1].cells, std::vector<std::string>{"sky130_fd_sc_hd__nand3_2"});
}

TEST(DeviceSizes, MissingNetlistFails) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  kit.extracted = "tests/fixtures/netlist/{cell}.absent.spice";
  std::string message = failure_of([&] { jiwear::device_sizes(kit); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "absent");
}

// One-transistor netlists through the shifted writer

std::string file_text(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

class DeviceNetlist : public jiwear::testing::FolderTest {
 protected:
  DeviceNetlist() : FolderTest("jiwear_device_netlist_") {}
};

TEST_F(DeviceNetlist, Sky130InMicrometres) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  DeviceSize size{"sky130_fd_pr__nfet_01v8", DeviceType::nmos, 150, 650, {}};
  fs::path shifted = jiwear::write_device_netlist(kit, size, folder.string());
  std::string plain = file_text(folder / "sky130_fd_pr__nfet_01v8_w650_l150.spice");
  std::cout << plain << file_text(shifted);
  EXPECT_EQ(shifted, folder / "sky130_fd_pr__nfet_01v8_w650_l150.shifted.spice");
  expect_contains(plain, "\nX0 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n");
  expect_contains(file_text(shifted), "\nX0 d sh_X0 s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n");
  expect_contains(file_text(shifted), "\nVSH_X0 ");
}

TEST_F(DeviceNetlist, Sg13g2InMetres) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sg13g2.toml", kRoot);
  DeviceSize size{"sg13_lv_pmos", DeviceType::pmos, 130, 1120, {}};
  fs::path shifted = jiwear::write_device_netlist(kit, size, folder.string());
  std::string plain = file_text(folder / "sg13_lv_pmos_w1120_l130.spice");
  std::cout << plain << file_text(shifted);
  expect_contains(plain, "\nX0 d g s b sg13_lv_pmos w=1.12u l=0.13u\n");
  expect_contains(file_text(shifted), "\nX0 d sh_X0 s b sg13_lv_pmos w=1.12u l=0.13u\n");
  expect_contains(file_text(shifted), "\nVSH_X0 ");
}

TEST_F(DeviceNetlist, TypeOtherThanTheKitsFails) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  DeviceSize size{"sky130_fd_pr__nfet_01v8", DeviceType::pmos, 150, 650, {}};
  std::string message = failure_of([&] { jiwear::write_device_netlist(kit, size, folder.string()); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "reads back as nMOS sky130_fd_pr__nfet_01v8 W 650 nm L 150 nm, not pMOS");
  EXPECT_FALSE(fs::exists(folder / "sky130_fd_pr__nfet_01v8_w650_l150.shifted.spice"));
}

TEST_F(DeviceNetlist, ModelOutsideTheKitFails) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  DeviceSize size{"sg13_lv_nmos", DeviceType::nmos, 130, 740, {}};
  std::string message = failure_of([&] { jiwear::write_device_netlist(kit, size, folder.string()); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "not a known device flavour");
}

// ngspice runs

// Swaps the two nodes of the series source, as a writer with the wrong sense would place them
void swap_series_nodes(const fs::path& netlist) {
  std::istringstream in(file_text(netlist));
  std::ostringstream out;
  int swapped = 0;
  for (std::string line; std::getline(in, line);) {
    std::istringstream fields(line);
    std::vector<std::string> tokens;
    for (std::string token; fields >> token;) tokens.push_back(token);
    if (tokens.size() >= 3 && tokens[0].rfind("VSH_", 0) == 0) {
      std::swap(tokens[1], tokens[2]);
      line.clear();
      for (const auto& token : tokens) line += (line.empty() ? "" : " ") + token;
      std::cout << "  series source now: " << line << std::endl;
      ++swapped;
    }
    out << line << "\n";
  }
  ASSERT_EQ(swapped, 1) << netlist;
  std::ofstream(netlist) << out.str();
}

class DeviceRun : public SweepFolder {
 protected:
  // Fit of one size on its shifted netlist with the series source swapped
  jiwear::FlavourFit swapped_fit(const jiwear::Kit& kit, const jiwear::CornerConfig& corner, const DeviceSize& size) {
    std::string netlist = jiwear::write_device_netlist(kit, size, (folder / "netlists").string());
    swap_series_nodes(netlist);
    std::cout << "  running " << size.model << " W " << size.width_nm << " nm L " << size.length_nm << " nm at "
              << corner.name << " on " << netlist << std::endl;
    std::vector<jiwear::DeviceSweeps> sweeps =
        jiwear::run_device_sweeps(kit, corner, {size}, {netlist}, (folder / "work").string(), 1);
    jiwear::FlavourFit fit = jiwear::fit_flavour(size, sweeps.at(0), corner.vdd);
    for (const auto& [shift, vth] : fit.vth_by_shift)
      std::cout << "  series source " << shift * 1e3 << " mV: Vth " << vth * 1e3 << " mV" << std::endl;
    std::cout << "  shift slope " << std::setprecision(8) << fit.shift_slope << std::setprecision(6) << std::endl;
    return fit;
  }
};

TEST_F(DeviceRun, FailedRunNamesDeckAndLog) {
  // a library whose tt section holds no model, so that ngspice fails on the device
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  kit.name = "nokit";
  kit.models = (folder / "empty.lib.spice").string();
  std::ofstream(kit.models) << "* no models\n.lib tt\n.endl tt\n";
  DeviceSize size{"sky130_fd_pr__nfet_01v8", DeviceType::nmos, 150, 650, {}};
  std::string run = (folder / "work").string();
  std::string message = failure_of([&] { jiwear::run_device_sweeps(kit, kit.corner("tt"), {size}, run, 1); });
  std::cout << "  " << message << std::endl;
  fs::path job = fs::path(run) / "sky130_fd_pr__nfet_01v8_w650_l150";
  expect_contains(message, (job / "deck.sp").string());
  expect_contains(message, (job / "deck.log").string());
}

TEST_F(DeviceRun, Sky130NfetShiftSlope) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  const jiwear::CornerConfig& tt = kit.corner("tt");
  DeviceSize size{"sky130_fd_pr__nfet_01v8", DeviceType::nmos, 150, 650, {}};
  std::cout << "  running " << size.model << " W 650 nm L 150 nm at tt" << std::endl;
  std::vector<jiwear::DeviceSweeps> sweeps =
      jiwear::run_device_sweeps(kit, tt, {size}, (folder / "work").string(), 1);
  ASSERT_EQ(sweeps.size(), 1u);
  jiwear::FlavourFit fit = jiwear::fit_flavour(size, sweeps[0], tt.vdd);
  print("saturation", fit.fit);
  print("half drain", fit.half_drain);
  for (const auto& [shift, vth] : fit.vth_by_shift)
    std::cout << "  series source " << shift * 1e3 << " mV: Vth " << vth * 1e3 << " mV" << std::endl;
  std::cout << "  shift slope " << std::setprecision(8) << fit.shift_slope << std::setprecision(6) << std::endl;
  EXPECT_NEAR(fit.shift_slope, 1.0, 0.02);
  EXPECT_GT(fit.fit.alpha, 1.0);
  EXPECT_LT(fit.fit.alpha, 2.0);
  EXPECT_NO_THROW(jiwear::check_shift_slope(fit));
}

TEST_F(DeviceRun, Sg13g2PmosShiftSlope) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sg13g2.toml", kRoot);
  const jiwear::CornerConfig& typ = kit.corner("typ");
  DeviceSize size{"sg13_lv_pmos", DeviceType::pmos, 130, 1120, {}};
  std::cout << "  running " << size.model << " W 1120 nm L 130 nm at typ" << std::endl;
  std::vector<jiwear::DeviceSweeps> sweeps =
      jiwear::run_device_sweeps(kit, typ, {size}, (folder / "work").string(), 1);
  ASSERT_EQ(sweeps.size(), 1u);
  jiwear::FlavourFit fit = jiwear::fit_flavour(size, sweeps[0], typ.vdd);
  print("saturation", fit.fit);
  for (const auto& [shift, vth] : fit.vth_by_shift)
    std::cout << "  series source " << shift * 1e3 << " mV: Vth " << vth * 1e3 << " mV" << std::endl;
  std::cout << "  shift slope " << std::setprecision(8) << fit.shift_slope << std::setprecision(6) << std::endl;
  EXPECT_NEAR(fit.shift_slope, 1.0, 0.02);
  EXPECT_GT(fit.fit.alpha, 1.0);
  EXPECT_LT(fit.fit.alpha, 2.0);
  EXPECT_NO_THROW(jiwear::check_shift_slope(fit));
}

TEST_F(DeviceRun, Sky130NfetSwappedSeriesSourceFails) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sky130hd.toml", kRoot);
  jiwear::FlavourFit fit =
      swapped_fit(kit, kit.corner("tt"), {"sky130_fd_pr__nfet_01v8", DeviceType::nmos, 150, 650, {}});
  EXPECT_NEAR(fit.shift_slope, -1.0, 0.02);
  std::string message = failure_of([&] { jiwear::check_shift_slope(fit); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "at slope -");
}

TEST_F(DeviceRun, Sg13g2PmosSwappedSeriesSourceFails) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/kits/sg13g2.toml", kRoot);
  jiwear::FlavourFit fit = swapped_fit(kit, kit.corner("typ"), {"sg13_lv_pmos", DeviceType::pmos, 130, 1120, {}});
  EXPECT_NEAR(fit.shift_slope, -1.0, 0.02);
  std::string message = failure_of([&] { jiwear::check_shift_slope(fit); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "at slope -");
}

}  // namespace
