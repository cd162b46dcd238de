// Aged-delay calculator
#include "jiwear/calculator.hpp"

#include <cmath>
#include <filesystem>
#include <stdexcept>

#include "jiwear/checks.hpp"
#include "jiwear/stress.hpp"

namespace fs = std::filesystem;

namespace jiwear {

Calculator::Calculator(const Kit& kit, const CornerConfig& corner, const std::string& char_folder)
    : kit_(kit), corner_(corner), folder_(char_folder) {
  if (corner.aged())
    throw std::invalid_argument("the calculator takes a fresh corner; DF and stress time come with each query");
}

Calculator::CellEntry& Calculator::cell(const std::string& name) {
  auto found = cells_.find(name);
  if (found != cells_.end()) return *found->second;
  auto entry = std::make_unique<CellEntry>();
  entry->config = &kit_.cell(name);
  std::string file = (fs::path(folder_) / corner_.name / (name + ".json")).string();
  entry->model = read_cell_result(file);
  for (const auto& arc : entry->model.arcs) entry->arcs[arc.related + ":" + arc.output] = &arc;
  CellEntry& result = *entry;
  cells_[name] = std::move(entry);
  return result;
}

const Calculator::ShiftEntry& Calculator::shifts(CellEntry& entry, double duty, double time_s) {
  auto key = std::make_tuple(entry.config->name, duty, time_s);
  auto found = shift_cache_.find(key);
  if (found != shift_cache_.end()) return found->second;

  // device duty from the cell's logic, shift moments from the AT-B model
  std::string extracted = kit_.path(kit_.extracted, entry.config->name);
  Subcircuit subcircuit = read_subcircuit(extracted, entry.config->name, kit_.flavours, kit_.length_unit);
  ShiftEntry shift;
  std::map<std::string, double> means;
  for (const auto& row : transistor_shifts(subcircuit, kit_.supplies, entry.config->inputs, duty, time_s)) {
    const std::string& name = row.device->name;
    double bti_sigma = row.moments.sigma_mv * 1e-3;
    shift.devices.push_back({name, row.stress.duty, row.moments.mean_mv * 1e-3, bti_sigma});
    means[name] = row.moments.mean_mv * 1e-3;
    shift.fresh_sigmas[name] = process_sigma_v;
    shift.aged_sigmas[name] = std::sqrt(bti_sigma * bti_sigma + process_sigma_v * process_sigma_v);
  }
  shift.groups = group_shifts(entry.model, means);
  return shift_cache_.emplace(key, std::move(shift)).first->second;
}

Answer Calculator::answer(const Query& query) {
  if (!(query.duty >= 0.0 && query.duty <= 1.0)) throw std::invalid_argument("duty factor must lie in [0, 1]");
  if (!(query.time_s >= 0.0) || !std::isfinite(query.time_s))
    throw std::invalid_argument("stress time must be finite and not negative");
  CellEntry& entry = cell(query.cell);
  auto arc = entry.arcs.find(query.related + ":" + query.output);
  if (arc == entry.arcs.end())
    throw std::invalid_argument(query.cell + " has no arc from " + query.related + " to " + query.output);
  const ShiftEntry& shift = shifts(entry, query.duty, query.time_s);
  if (zeros_.size() != entry.model.groups.size()) zeros_.assign(entry.model.groups.size(), 0.0);

  ArcValues fresh = evaluate_arc(entry.model, *arc->second, query.slew_s, query.load_f, zeros_);
  ArcValues aged = evaluate_arc(entry.model, *arc->second, query.slew_s, query.load_f, shift.groups);
  int delay = query.rising ? delay_rise : delay_fall;
  int slew = query.rising ? transition_rise : transition_fall;
  Answer out{fresh[delay], fresh[slew], aged[delay], aged[slew], 0.0, 0.0, 0.0, 0.0, &shift.devices};
  if (query.with_sigma) {
    ArcValues fresh_sigma = sigma_arc(entry.model, *arc->second, query.slew_s, query.load_f, zeros_, shift.fresh_sigmas);
    ArcValues aged_sigma =
        sigma_arc(entry.model, *arc->second, query.slew_s, query.load_f, shift.groups, shift.aged_sigmas);
    out.fresh_delay_sigma_s = fresh_sigma[delay];
    out.fresh_slew_sigma_s = fresh_sigma[slew];
    out.aged_delay_sigma_s = aged_sigma[delay];
    out.aged_slew_sigma_s = aged_sigma[slew];
  }
  return out;
}

}  // namespace jiwear
