// Aged-delay calculator
#pragma once

#include <map>
#include <memory>
#include <string>
#include <tuple>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"

namespace jiwear {

struct Query {
  std::string cell;
  std::string related;
  std::string output;
  bool rising;       // output edge
  double slew_s;
  double load_f;
  double duty;
  double time_s;
  bool with_sigma = true;  // the sigma figures; the mean-only path is the fast one
  std::string when{};      // the state of a non-unate arc, as its Liberty when; empty for a unate arc
};

struct DeviceShift {
  std::string name;
  double duty;     // device duty
  double mean_v;   // mean BTI shift
  double sigma_v;  // its sigma
};

struct Answer {
  double fresh_delay_s, fresh_slew_s;
  double aged_delay_s, aged_slew_s;
  double fresh_delay_sigma_s, fresh_slew_sigma_s;  // process only
  double aged_delay_sigma_s, aged_slew_sigma_s;    // process and BTI
  const std::vector<DeviceShift>* shifts;  // owned by the calculator
};

// A slew or load within half a unit of the sixth significant digit of an axis end, as Liberty prints the end, is
// taken as that end; any other value outside the axis is refused with a message in the given unit (ps or fF).
double onto_axis(double value, const std::vector<double>& axis, const std::string& quantity, double unit,
                 const std::string& unit_name, const std::string& cell);

// Answers queries from the arc models of one kit and fresh corner. Models and shift tables are read and computed once
// and kept, so repeated queries cost only the table interpolation.
class Calculator {
 public:
  Calculator(const Kit& kit, const CornerConfig& corner, const std::string& char_folder);
  Answer answer(const Query& query);

 private:
  struct CellEntry {
    CellResult model;
    const CellConfig* config;
    std::map<std::string, std::vector<const ArcResult*>> arcs;  // related + ":" + output, a timing group each
  };
  // each finger's sigma and width share, resolved when the shifts of a stress are first asked for
  struct ShiftEntry {
    std::vector<DeviceShift> devices;
    std::vector<double> groups;
    FingerSigmas fresh_sigmas;
    FingerSigmas aged_sigmas;
  };
  CellEntry& cell(const std::string& name);
  const ShiftEntry& shifts(CellEntry& entry, double duty, double time_s);

  // the arc and stress of the last query, so that a run of queries on one arc skips the map lookups
  struct Resolved {
    CellEntry* entry = nullptr;
    const ArcResult* arc = nullptr;
    const ShiftEntry* shift = nullptr;
    std::string cell, related, output, when;
    double duty = 0.0, time_s = 0.0;
  };

  const Kit& kit_;
  const CornerConfig& corner_;
  Resolved last_;
  std::string folder_;
  std::map<std::string, std::unique_ptr<CellEntry>> cells_;
  std::map<std::tuple<std::string, double, double>, ShiftEntry> shift_cache_;
  std::vector<double> zeros_;
};

}  // namespace jiwear
