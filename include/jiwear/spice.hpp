// ngspice decks, runs and measurements
#pragma once

#include <map>
#include <string>
#include <vector>

namespace jiwear::spice {

// Replaces every {{key}}. A key without a value, or a value without a key, is an error.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values);

std::string read_text(const std::string& path);

// Writes a file beside its target and renames it on success, so that a failed write leaves an existing file as it
// was. A missing folder is created; a target that is a folder is refused.
void write_text(const std::string& path, const std::string& text);

struct Job {
  std::string folder;                // own run folder
  std::string deck;                  // deck text
  std::vector<std::string> outputs;  // files the deck must write, relative to the folder
  std::map<std::string, std::string> environment{};  // variables set for this run only (the kit's [environment])
};

// The first line of an ngspice log that means the run can't be trusted, or an empty string. A warning counts,
// because ngspice drops a line that it can't read with only a warning and simulates the rest. The lines that a
// 'stop when' condition brings are accepted only right after the condition.
std::string first_log_error(const std::string& log);

// Runs every job with one ngspice process a worker. Throws on the first failed run, naming the deck and the log.
// A job's environment is set on the ngspice command line, so threads never touch the process environment.
void run_jobs(const std::vector<Job>& jobs, int workers, const std::string& spiceinit);

// Total transients started by run_jobs in this process (counted from the decks' tran lines).
long transient_count();

struct Waveform {
  std::vector<std::string> names;
  std::vector<double> time;
  std::vector<std::vector<double>> columns;  // one per name after time
  const std::vector<double>& column(const std::string& name) const;
};

// Reads an ngspice binary raw file of real vectors, the first of which is time.
Waveform read_raw(const std::string& path);

// First time in [from, to] at which the signal crosses level in the given direction, linearly interpolated.
double crossing_time(const std::vector<double>& time, const std::vector<double>& value, double level,
                     bool rising, double from, double to);

// Integral of value over [from, to] by the trapezoid rule.
double integral(const std::vector<double>& time, const std::vector<double>& value, double from, double to);

// Value at a time, linearly interpolated.
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

struct Thresholds {
  double input_rise, input_fall;     // fractions of the swing
  double output_rise, output_fall;
  double slew_lower_rise, slew_lower_fall;
  double slew_upper_rise, slew_upper_fall;
  double slew_derate;
};

struct EdgeMeasure {
  double delay_s;
  double transition_s;     // as written in Liberty: time between the slew thresholds over slew_derate
  double last_crossing_s;  // time of the output's second slew threshold crossing
};

// Delay and output transition of one input edge inside [from, to]. Throws when the output does not cross or settle.
EdgeMeasure measure_edge(const Waveform& wave, const std::string& input, const std::string& output, double vdd,
                         bool input_rising, bool output_rising, const Thresholds& thresholds, double from, double to);

}  // namespace jiwear::spice
