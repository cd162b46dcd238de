// Waveform and edge measurement tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/spice.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::spice::crossing_time;
using jiwear::spice::EdgeMeasure;
using jiwear::spice::integral;
using jiwear::spice::measure_edge;
using jiwear::spice::read_raw;
using jiwear::spice::Thresholds;
using jiwear::spice::value_at;
using jiwear::spice::Waveform;

// Own folder per test and process, because ctest may run tests side by side
class RawFile : public jiwear::testing::FolderTest {
 protected:
  RawFile() : FolderTest("jiwear_measure_") {}
};

using jiwear::testing::failure_of;

// Rises 0 -> 1.2 over 1..2, sags to 1.0 at 3, falls to 0.2 at 4
const std::vector<double> kTime{0.0, 1.0, 2.0, 3.0, 4.0};
const std::vector<double> kValue{0.0, 0.4, 1.2, 1.0, 0.2};

TEST(CrossingTime, RisingInterpolatesLinearly) {
  // 0.6 lies between 0.4 at t=1 and 1.2 at t=2: t = 1 + (0.6 - 0.4) / (1.2 - 0.4) = 1.25
  double at = crossing_time(kTime, kValue, 0.6, true, 0.0, 4.0);
  std::cout << "  rising 0.6 at " << at << std::endl;
  EXPECT_NEAR(at, 1.25, 1e-12);
}

TEST(CrossingTime, FallingInterpolatesLinearly) {
  // 0.5 lies between 1.0 at t=3 and 0.2 at t=4: t = 3 + (1.0 - 0.5) / (1.0 - 0.2) = 3.625
  double at = crossing_time(kTime, kValue, 0.5, false, 0.0, 4.0);
  std::cout << "  falling 0.5 at " << at << std::endl;
  EXPECT_NEAR(at, 3.625, 1e-12);
}

TEST(CrossingTime, DirectionIsRespected) {
  // 0.5 is crossed rising near t=1.125 and falling at 3.625; a falling search before t=3 finds nothing
  std::string message = failure_of([] { crossing_time(kTime, kValue, 0.5, false, 0.0, 2.9); });
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find("falling"), std::string::npos) << message;
}

TEST(CrossingTime, WindowEndIsInclusive) {
  EXPECT_NEAR(crossing_time(kTime, kValue, 0.6, true, 0.0, 1.25 + 1e-9), 1.25, 1e-12);
  std::string message = failure_of([] { crossing_time(kTime, kValue, 0.6, true, 0.0, 1.25 - 1e-9); });
  std::cout << "  window ending before 1.25: " << message << std::endl;
  EXPECT_NE(message.find("rising"), std::string::npos) << message;
}

TEST(CrossingTime, WindowStartIsInclusive) {
  EXPECT_NEAR(crossing_time(kTime, kValue, 0.6, true, 1.25 - 1e-9, 4.0), 1.25, 1e-12);
  std::string message = failure_of([] { crossing_time(kTime, kValue, 0.6, true, 1.25 + 1e-9, 4.0); });
  std::cout << "  window starting after 1.25: " << message << std::endl;
}

TEST(CrossingTime, NoCrossingThrows) {
  std::string message = failure_of([] { crossing_time(kTime, kValue, 1.5, true, 0.0, 4.0); });
  std::cout << "  level 1.5: " << message << std::endl;
  EXPECT_NE(message.find("1.5"), std::string::npos) << message;
}

TEST(CrossingTime, GarbledWaveformThrows) {
  std::vector<double> short_value{0.0, 1.0};
  failure_of([&] { crossing_time(kTime, short_value, 0.5, true, 0.0, 4.0); });
  std::vector<double> one_time{0.0}, one_value{0.0};
  failure_of([&] { crossing_time(one_time, one_value, 0.5, true, 0.0, 4.0); });
}

// 2 at t=0, 4 at t=1, 0 at t=3
const std::vector<double> kSmallTime{0.0, 1.0, 3.0};
const std::vector<double> kSmallValue{2.0, 4.0, 0.0};

TEST(ValueAt, InterpolatesBetweenSamples) {
  // t=0.5: 2 + (4 - 2) * 0.5 = 3; t=2: 4 + (0 - 4) * (2 - 1) / 2 = 2
  EXPECT_NEAR(value_at(kSmallTime, kSmallValue, 0.5), 3.0, 1e-12);
  EXPECT_NEAR(value_at(kSmallTime, kSmallValue, 2.0), 2.0, 1e-12);
  EXPECT_NEAR(value_at(kSmallTime, kSmallValue, 1.0), 4.0, 1e-12);
  EXPECT_NEAR(value_at(kSmallTime, kSmallValue, 3.0), 0.0, 1e-12);
  EXPECT_NEAR(value_at(kSmallTime, kSmallValue, 0.0), 2.0, 1e-12);
  std::cout << "  value at 0.5 " << value_at(kSmallTime, kSmallValue, 0.5) << ", at 2 "
            << value_at(kSmallTime, kSmallValue, 2.0) << std::endl;
}

TEST(ValueAt, OutsideWaveformThrows) {
  std::cout << "  " << failure_of([] { value_at(kSmallTime, kSmallValue, -1e-9); }) << std::endl;
  failure_of([] { value_at(kSmallTime, kSmallValue, 3.0 + 1e-9); });
}

TEST(Integral, TrapezoidMatchesHandSum) {
  // [0.5, 1]: 0.5 * (3 + 4) * 0.5 = 1.75; [1, 2]: 0.5 * (4 + 2) * 1 = 3; total 4.75
  double area = integral(kSmallTime, kSmallValue, 0.5, 2.0);
  std::cout << "  integral over 0.5 .. 2: " << area << std::endl;
  EXPECT_NEAR(area, 4.75, 1e-12);

  // whole waveform: 0.5 * (2 + 4) * 1 + 0.5 * (4 + 0) * 2 = 3 + 4 = 7
  EXPECT_NEAR(integral(kSmallTime, kSmallValue, 0.0, 3.0), 7.0, 1e-12);
}

TEST(Integral, WindowOutsideWaveformThrows) {
  std::cout << "  " << failure_of([] { integral(kSmallTime, kSmallValue, -1e-9, 2.0); }) << std::endl;
  failure_of([] { integral(kSmallTime, kSmallValue, 0.5, 3.0 + 1e-9); });
  failure_of([] { integral(kSmallTime, kSmallValue, 2.0, 1.0); });
}

// Straight input ramp over 1..2 ns and output ramp over 1.5..3.5 ns, samples only at the corners
Waveform ramps(bool input_rising, bool output_rising, double output_end) {
  const double vdd = 1.8;
  Waveform wave;
  wave.names = {"v(a)", "v(y)"};
  wave.time = {0.0, 1e-9, 1.5e-9, 2e-9, 3.5e-9, 5e-9};
  double in_low = input_rising ? 0.0 : vdd;
  double in_high = input_rising ? vdd : 0.0;
  double out_start = output_rising ? 0.0 : vdd;
  wave.columns.resize(2);
  wave.columns[0] = {in_low, in_low, 0.5 * (in_low + in_high), in_high, in_high, in_high};
  double at_two = out_start + 0.25 * (output_end - out_start);
  wave.columns[1] = {out_start, out_start, out_start, at_two, output_end, output_end};
  return wave;
}

// Unequal rise and fall fractions, so a swapped field shows
Thresholds uneven(double derate) {
  Thresholds th;
  th.input_rise = 0.5;
  th.input_fall = 0.4;
  th.output_rise = 0.6;
  th.output_fall = 0.5;
  th.slew_lower_rise = 0.3;
  th.slew_upper_rise = 0.7;
  th.slew_lower_fall = 0.2;
  th.slew_upper_fall = 0.8;
  th.slew_derate = derate;
  return th;
}

TEST(MeasureEdge, InputRisingOutputFallingWithDerate) {
  // input 0.9 V at 1.5 ns; output 0.9 V (half of 1.8 fallen) at 1.5 + 0.5 * 2 = 2.5 ns: delay 1.0 ns
  // 80 % (1.44 V) at 1.5 + 0.2 * 2 = 1.9 ns, 20 % (0.36 V) at 1.5 + 0.8 * 2 = 3.1 ns: 1.2 ns / 0.5 = 2.4 ns
  EdgeMeasure edge = measure_edge(ramps(true, false, 0.0), "v(a)", "v(y)", 1.8, true, false, uneven(0.5), 0.0, 5e-9);
  std::cout << "  delay " << edge.delay_s * 1e12 << " ps, transition " << edge.transition_s * 1e12 << " ps"
            << std::endl;
  EXPECT_NEAR(edge.delay_s, 1.0e-9, 1e-15);
  EXPECT_NEAR(edge.transition_s, 2.4e-9, 1e-15);
}

TEST(MeasureEdge, InputFallingOutputRising) {
  // input falls to 40 % (0.72 V) after 60 % of its 1 ns ramp: 1.6 ns
  // output reaches 60 % (1.08 V) at 1.5 + 0.6 * 2 = 2.7 ns: delay 1.1 ns
  // 30 % at 1.5 + 0.6 = 2.1 ns, 70 % at 1.5 + 1.4 = 2.9 ns: 0.8 ns with derate 1
  EdgeMeasure edge = measure_edge(ramps(false, true, 1.8), "v(a)", "v(y)", 1.8, false, true, uneven(1.0), 0.0, 5e-9);
  std::cout << "  delay " << edge.delay_s * 1e12 << " ps, transition " << edge.transition_s * 1e12 << " ps"
            << std::endl;
  EXPECT_NEAR(edge.delay_s, 1.1e-9, 1e-15);
  EXPECT_NEAR(edge.transition_s, 0.8e-9, 1e-15);
}

TEST(MeasureEdge, FallingOutputSettleLimit) {
  // 2 % of 1.8 V is 0.036 V
  EXPECT_NO_THROW(measure_edge(ramps(true, false, 0.0355), "v(a)", "v(y)", 1.8, true, false, uneven(1.0), 0.0, 5e-9));
  std::string message = failure_of(
      [] { measure_edge(ramps(true, false, 0.0365), "v(a)", "v(y)", 1.8, true, false, uneven(1.0), 0.0, 5e-9); });
  std::cout << "  ending at 0.0365 V: " << message << std::endl;
  EXPECT_NE(message.find("settle"), std::string::npos) << message;
}

TEST(MeasureEdge, RisingOutputSettleLimit) {
  EXPECT_NO_THROW(
      measure_edge(ramps(false, true, 1.8 - 0.0355), "v(a)", "v(y)", 1.8, false, true, uneven(1.0), 0.0, 5e-9));
  std::string message = failure_of(
      [] { measure_edge(ramps(false, true, 1.8 - 0.0365), "v(a)", "v(y)", 1.8, false, true, uneven(1.0), 0.0, 5e-9); });
  std::cout << "  ending at 1.7635 V: " << message << std::endl;
  EXPECT_NE(message.find("settle"), std::string::npos) << message;
}

TEST(MeasureEdge, OutputStillMovingNearTheRailThrows) {
  // within 2% of the rail at 5 ns, but 0.1% of 1.8 V is 1.8 mV of movement over the last fifth (4 to 5 ns)
  auto tail = [](double at_four) {
    Waveform wave = ramps(true, false, 0.0);
    wave.time = {0.0, 1e-9, 1.5e-9, 2e-9, 3.5e-9, 4e-9, 5e-9};
    wave.columns[0] = {0.0, 0.0, 0.9, 1.8, 1.8, 1.8, 1.8};
    wave.columns[1] = {1.8, 1.8, 1.8, 1.35, 0.03, at_four, 0.02};
    return wave;
  };
  EXPECT_NO_THROW(measure_edge(tail(0.0217), "v(a)", "v(y)", 1.8, true, false, uneven(1.0), 0.0, 5e-9));
  std::string message =
      failure_of([&] { measure_edge(tail(0.0219), "v(a)", "v(y)", 1.8, true, false, uneven(1.0), 0.0, 5e-9); });
  std::cout << "  moving 1.9 mV: " << message << std::endl;
  EXPECT_NE(message.find("settle"), std::string::npos) << message;
}

TEST(MeasureEdge, MovingWithinHalfAPercentOfTheRailPasses) {
  // 0.5% of 1.8 V is 9 mV: a tail at 8.9 mV passes however it moves, one at 9.1 mV must be flat
  auto tail = [](double at_end) {
    Waveform wave = ramps(true, false, 0.0);
    wave.time = {0.0, 1e-9, 1.5e-9, 2e-9, 3.5e-9, 4e-9, 5e-9};
    wave.columns[0] = {0.0, 0.0, 0.9, 1.8, 1.8, 1.8, 1.8};
    wave.columns[1] = {1.8, 1.8, 1.8, 1.35, 0.03, 0.02, at_end};
    return wave;
  };
  EXPECT_NO_THROW(measure_edge(tail(0.0089), "v(a)", "v(y)", 1.8, true, false, uneven(1.0), 0.0, 5e-9));
  std::string message =
      failure_of([&] { measure_edge(tail(0.0091), "v(a)", "v(y)", 1.8, true, false, uneven(1.0), 0.0, 5e-9); });
  std::cout << "  9.1 mV and moving: " << message << std::endl;
  EXPECT_NE(message.find("settle"), std::string::npos) << message;
}

TEST(MeasureEdge, LeakingLevelOffTheRailPasses) {
  // a side state that holds the output 10 mV below the rail is settled
  EXPECT_NO_THROW(
      measure_edge(ramps(false, true, 1.79), "v(a)", "v(y)", 1.8, false, true, uneven(1.0), 0.0, 5e-9));
}

TEST(MeasureEdge, WindowEndingMidRampThrows) {
  // at 3.0 ns the falling output is still at 1.8 * 0.25 = 0.45 V
  std::string message = failure_of(
      [] { measure_edge(ramps(true, false, 0.0), "v(a)", "v(y)", 1.8, true, false, uneven(1.0), 0.0, 3.2e-9); });
  std::cout << "  window to 3.2 ns: " << message << std::endl;
  EXPECT_NE(message.find("settle"), std::string::npos) << message;
}

TEST(MeasureEdge, MissingVectorOrEdgeThrows) {
  std::cout << "  " << failure_of([] {
    measure_edge(ramps(true, false, 0.0), "v(b)", "v(y)", 1.8, true, false, uneven(1.0), 0.0, 5e-9);
  }) << std::endl;
  // the output falls, so a rising output is never found
  std::cout << "  " << failure_of([] {
    measure_edge(ramps(true, false, 0.0), "v(a)", "v(y)", 1.8, true, true, uneven(1.0), 0.0, 5e-9);
  }) << std::endl;
}

// ngspice binary raw file written by the test
struct RawRows {
  std::string flags = "real";
  bool binary_line = true;
  std::vector<std::vector<double>> rows{{0.0, 0.0, 1.8}, {1e-9, 0.6, 1.7}, {2e-9, 1.2, 0.9}, {3e-9, 1.8, 0.1}};
  std::string points = "4";
  std::string variables = "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(y)\tvoltage\n";
  std::size_t cut_bytes = 0;
  std::string trailing;
};

void write_raw(const fs::path& path, const RawRows& raw) {
  std::ostringstream text;
  text << "Title: x\nDate: x\nPlotname: Transient Analysis\nFlags: " << raw.flags << "\n";
  text << "No. Variables: 3\nNo. Points: " << raw.points << "\nVariables:\n" << raw.variables;
  if (raw.binary_line) text << "Binary:\n";
  std::string bytes = text.str();
  for (const auto& row : raw.rows)
    for (double value : row) bytes.append(reinterpret_cast<const char*>(&value), sizeof(double));
  bytes.resize(bytes.size() - raw.cut_bytes);
  bytes += raw.trailing;
  std::ofstream out(path, std::ios::binary);
  out << bytes;
}

TEST_F(RawFile, ReadRawReadsHandWrittenFile) {
  fs::path path = folder / "good.raw";
  write_raw(path, RawRows{});
  Waveform wave = read_raw(path.string());
  std::cout << "  " << wave.time.size() << " points, vectors";
  for (const auto& name : wave.names) std::cout << " " << name;
  std::cout << std::endl;
  ASSERT_EQ(wave.names, (std::vector<std::string>{"v(a)", "v(y)"}));
  EXPECT_EQ(wave.time, (std::vector<double>{0.0, 1e-9, 2e-9, 3e-9}));
  EXPECT_EQ(wave.column("v(a)"), (std::vector<double>{0.0, 0.6, 1.2, 1.8}));
  EXPECT_EQ(wave.column("v(y)"), (std::vector<double>{1.8, 1.7, 0.9, 0.1}));
  failure_of([&] { wave.column("v(b)"); });
}

TEST_F(RawFile, ReadRawRefusesBrokenFiles) {
  struct Broken {
    std::string name;
    RawRows raw;
  };
  std::vector<Broken> cases;
  RawRows raw;
  raw.cut_bytes = 8;
  cases.push_back({"truncated", raw});
  raw = RawRows{};
  raw.binary_line = false;
  cases.push_back({"no_binary_line", raw});
  raw = RawRows{};
  raw.flags = "complex";
  cases.push_back({"complex", raw});
  raw = RawRows{};
  raw.rows[2][1] = std::numeric_limits<double>::quiet_NaN();
  cases.push_back({"nan", raw});
  raw = RawRows{};
  raw.rows[3][2] = std::numeric_limits<double>::infinity();
  cases.push_back({"infinite", raw});
  raw = RawRows{};
  raw.rows[2][0] = 0.5e-9;
  cases.push_back({"backwards", raw});
  raw = RawRows{};
  raw.trailing = "x";
  cases.push_back({"trailing_byte", raw});
  raw = RawRows{};
  raw.points = "5";
  cases.push_back({"more_points_promised", raw});
  raw = RawRows{};
  raw.variables = "\t0\tv(a)\tvoltage\n\t1\ttime\ttime\n\t2\tv(y)\tvoltage\n";
  cases.push_back({"time_not_first", raw});
  raw = RawRows{};
  raw.variables = "\t0\ttime\ttime\n\t2\tv(a)\tvoltage\n\t1\tv(y)\tvoltage\n";
  cases.push_back({"variable_index_out_of_order", raw});

  for (const auto& broken : cases) {
    fs::path path = folder / (broken.name + ".raw");
    write_raw(path, broken.raw);
    // any exception counts, but its message must name the file
    std::string message;
    try {
      read_raw(path.string());
      ADD_FAILURE() << broken.name << " was read without an error";
    } catch (const std::exception& error) {
      message = error.what();
    }
    std::cout << "  " << broken.name << ": " << message << std::endl;
    EXPECT_NE(message.find(path.string()), std::string::npos) << broken.name << ": " << message;
  }
  std::string missing = failure_of([&] { read_raw((folder / "absent.raw").string()); });
  std::cout << "  absent: " << missing << std::endl;
}

TEST_F(RawFile, GarbledPointCountNamesTheFile) {
  RawRows raw;
  raw.points = "four";
  fs::path path = folder / "garbled_point_count.raw";
  write_raw(path, raw);
  std::string message;
  try {
    read_raw(path.string());
    ADD_FAILURE() << "a point count of 'four' was read without an error";
  } catch (const std::exception& error) {
    message = error.what();
  }
  std::cout << "  " << message << std::endl;
  EXPECT_NE(message.find(path.string()), std::string::npos) << message;
}

TEST_F(RawFile, ReadRawOfNgspiceRcStep) {
  // 1 kOhm and 1 pF: tau = 1 ns, step of 1 V starting at 1 ns with a 1 ps edge
  std::ofstream deck(folder / "rc.sp");
  deck << "rc step for read_raw\n"
          "V1 in 0 PWL(0 0 1n 0 1.001n 1 20n 1)\n"
          "R1 in out 1k\n"
          "C1 out 0 1p\n"
          ".control\n"
          "set filetype=binary\n"
          "tran 10p 6n\n"
          "write out.raw v(in) v(out)\n"
          "quit\n"
          ".endc\n"
          ".end\n";
  deck.close();
  std::string command = "cd '" + folder.string() + "' && ngspice -b rc.sp -o rc.log > /dev/null 2>&1";
  int status = std::system(command.c_str());
  ASSERT_EQ(status, 0) << "ngspice failed, see " << (folder / "rc.log").string();

  Waveform wave = read_raw((folder / "out.raw").string());
  std::cout << "  ngspice wrote " << wave.time.size() << " points" << std::endl;
  ASSERT_EQ(wave.names.size(), 2u);
  const auto& out = wave.column("v(out)");
  const auto& in = wave.column("v(in)");
  EXPECT_NEAR(value_at(wave.time, in, 3e-9), 1.0, 1e-9);
  EXPECT_NEAR(value_at(wave.time, out, 0.5e-9), 0.0, 1e-9);
  for (double after : {0.5e-9, 1e-9, 2e-9, 4e-9}) {
    double at = 1.0005e-9 + after;
    double expected = 1.0 - std::exp(-after / 1e-9);
    double simulated = value_at(wave.time, out, at);
    std::cout << "  " << after * 1e9 << " tau after the step: " << simulated << " V, exp gives " << expected << " V"
              << std::endl;
    EXPECT_NEAR(simulated, expected, 1e-4);
  }

  // tau itself from the 63.2 % crossing
  double crossing = crossing_time(wave.time, out, 1.0 - std::exp(-1.0), true, 0.0, 6e-9);
  std::cout << "  63.2 % at " << (crossing - 1.0005e-9) * 1e9 << " ns after the step" << std::endl;
  EXPECT_NEAR(crossing - 1.0005e-9, 1e-9, 0.5e-12);
}

}  // namespace
