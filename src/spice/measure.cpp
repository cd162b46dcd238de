// Waveform reading and threshold measurements
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "jiwear/spice.hpp"

namespace jiwear::spice {

const std::vector<double>& Waveform::column(const std::string& name) const {
  for (std::size_t i = 0; i < names.size(); ++i)
    if (names[i] == name) return columns[i];
  throw std::runtime_error("waveform has no vector " + name);
}

namespace {
long header_count(const std::string& path, const std::string& line, std::size_t from) {
  std::istringstream field(line.substr(from));
  long value;
  std::string extra;
  if (!(field >> value) || (field >> extra) || value < 0)
    throw std::runtime_error(path + ": garbled count in raw header: " + line);
  return value;
}
}  // namespace

Waveform read_raw(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot read waveform " + path);
  std::string line;
  long variables = -1, points = -1;
  bool real = false;
  std::vector<std::string> names;

  // text header up to "Binary:"
  while (true) {
    if (!std::getline(in, line)) throw std::runtime_error(path + ": no 'Binary:' line in the raw header");
    if (line == "Binary:") break;
    if (line.rfind("Flags:", 0) == 0) real = line.find("real") != std::string::npos;
    if (line.rfind("No. Variables:", 0) == 0) variables = header_count(path, line, 14);
    if (line.rfind("No. Points:", 0) == 0) points = header_count(path, line, 11);
    if (line == "Variables:") {
      if (variables < 1) throw std::runtime_error(path + ": variables listed before their count");
      for (long i = 0; i < variables; ++i) {
        if (!std::getline(in, line)) throw std::runtime_error(path + ": truncated variable list");
        std::istringstream fields(line);
        long index;
        std::string name;
        if (!(fields >> index >> name) || index != i) throw std::runtime_error(path + ": garbled variable line: " + line);
        names.push_back(name);
      }
    }
  }
  if (!real) throw std::runtime_error(path + ": not a real-valued raw file");
  if (variables < 2 || points < 2 || long(names.size()) != variables)
    throw std::runtime_error(path + ": raw header lacks variables or points");
  if (names.front() != "time") throw std::runtime_error(path + ": first vector is not time");

  Waveform wave;
  wave.names.assign(names.begin() + 1, names.end());
  wave.columns.resize(wave.names.size());
  std::vector<double> row(variables);
  for (long p = 0; p < points; ++p) {
    if (!in.read(reinterpret_cast<char*>(row.data()), sizeof(double) * variables))
      throw std::runtime_error(path + ": truncated data at point " + std::to_string(p));
    for (double value : row)
      if (!std::isfinite(value)) throw std::runtime_error(path + ": non-finite value at point " + std::to_string(p));
    if (p > 0 && row[0] < wave.time.back()) throw std::runtime_error(path + ": time goes backwards at point " + std::to_string(p));
    wave.time.push_back(row[0]);
    for (long v = 1; v < variables; ++v) wave.columns[v - 1].push_back(row[v]);
  }
  char extra;
  if (in.read(&extra, 1)) throw std::runtime_error(path + ": data past the last point");
  return wave;
}

double crossing_time(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                     double from, double to) {
  if (time.size() != value.size() || time.size() < 2) throw std::runtime_error("crossing_time: bad waveform");
  for (std::size_t i = 1; i < time.size(); ++i) {
    if (time[i] < from) continue;
    if (time[i - 1] > to) break;
    double a = value[i - 1] - level;
    double b = value[i] - level;
    bool crosses = rising ? (a < 0.0 && b >= 0.0) : (a > 0.0 && b <= 0.0);
    if (!crosses) continue;
    double at = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
    if (at < from || at > to) continue;
    return at;
  }
  std::ostringstream message;
  message << "no " << (rising ? "rising" : "falling") << " crossing of " << level << " V between " << from << " s and "
          << to << " s";
  throw std::runtime_error(message.str());
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at) {
  if (time.empty() || at < time.front() || at > time.back()) throw std::runtime_error("value_at: time outside waveform");
  for (std::size_t i = 1; i < time.size(); ++i) {
    if (time[i] >= at) {
      double span = time[i] - time[i - 1];
      if (span <= 0.0) return value[i];
      return value[i - 1] + (value[i] - value[i - 1]) * (at - time[i - 1]) / span;
    }
  }
  return value.back();
}

double integral(const std::vector<double>& time, const std::vector<double>& value, double from, double to) {
  if (from < time.front() || to > time.back() || to < from) throw std::runtime_error("integral: window outside waveform");
  double sum = 0.0;
  for (std::size_t i = 1; i < time.size(); ++i) {
    double left = std::max(time[i - 1], from);
    double right = std::min(time[i], to);
    if (right <= left) continue;
    sum += 0.5 * (value_at(time, value, left) + value_at(time, value, right)) * (right - left);
  }
  return sum;
}

EdgeMeasure measure_edge(const Waveform& wave, const std::string& input, const std::string& output, double vdd,
                         bool input_rising, bool output_rising, const Thresholds& th, double from, double to) {
  const auto& vin = wave.column(input);
  const auto& vout = wave.column(output);
  double in_level = vdd * (input_rising ? th.input_rise : th.input_fall);
  double out_level = vdd * (output_rising ? th.output_rise : th.output_fall);
  double t_in = crossing_time(wave.time, vin, in_level, input_rising, from, to);
  double t_out = crossing_time(wave.time, vout, out_level, output_rising, from, to);

  // output transition between the slew thresholds
  double lower = vdd * (output_rising ? th.slew_lower_rise : th.slew_lower_fall);
  double upper = vdd * (output_rising ? th.slew_upper_rise : th.slew_upper_fall);
  double t_first = crossing_time(wave.time, vout, output_rising ? lower : upper, output_rising, from, to);
  double t_second = crossing_time(wave.time, vout, output_rising ? upper : lower, output_rising, t_first, to);

  // The output must have settled before the window ends: within 0.5% of its rail, or within 2% and flat to 0.1% of
  // the swing over the last fifth of the window. A leaking side state can hold the output a few mV off the rail for
  // good, while a residue that still moves when the next edge starts shifts that edge's delay.
  double end = value_at(wave.time, vout, to);
  double earlier = value_at(wave.time, vout, to - 0.2 * (to - from));
  double rail = output_rising ? vdd : 0.0;
  double off = std::fabs(end - rail);
  bool settled = off <= 0.005 * vdd || (off <= 0.02 * vdd && std::fabs(end - earlier) <= 0.001 * vdd);
  if (!settled) {
    std::ostringstream message;
    message << "output " << output << " did not settle: " << end << " V at " << to << " s and " << earlier
            << " V a fifth of the window earlier, rail " << rail << " V";
    throw std::runtime_error(message.str());
  }
  return {t_out - t_in, (t_second - t_first) / th.slew_derate, t_second};
}

}  // namespace jiwear::spice
