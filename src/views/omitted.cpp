// Arcs left out of the aged libraries
#include "jiwear/omitted.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace jiwear {

std::string OmittedArc::key() const { return "omitted:" + corner + ":" + cell + ":" + related + ":" + output; }

std::vector<OmittedArc> read_omitted_arcs(const std::string& pending_path) {
  std::ifstream file(pending_path);
  if (!file) throw std::runtime_error("cannot read " + pending_path);
  const std::string prefix = "omitted:";
  std::vector<OmittedArc> rows;
  std::set<std::tuple<std::string, std::string, std::string, std::string>> seen;
  std::string line;
  int number = 0;
  while (std::getline(file, line)) {
    ++number;
    std::string where = pending_path + " line " + std::to_string(number);
    std::istringstream fields(line);
    std::string key;
    if (!(fields >> key) || key[0] == '#' || key.compare(0, prefix.size(), prefix) != 0) continue;

    // omitted:CORNER:CELL:RELATED:OUTPUT
    std::vector<std::string> parts;
    std::istringstream pieces(key.substr(prefix.size()));
    std::string part;
    while (std::getline(pieces, part, ':')) parts.push_back(part);
    if (parts.size() != 4 || key.back() == ':' ||
        std::any_of(parts.begin(), parts.end(), [](const std::string& piece) { return piece.empty(); }))
      throw std::runtime_error(where + ": '" + key + "' is not omitted:CORNER:CELL:RELATED:OUTPUT");
    std::string reason;
    std::getline(fields >> std::ws, reason);
    if (reason.empty()) throw std::runtime_error(where + ": '" + key + "' gives no measured error");
    if (!seen.insert({parts[0], parts[1], parts[2], parts[3]}).second)
      throw std::runtime_error(where + ": '" + key + "' is listed twice");
    rows.push_back({parts[0], parts[1], parts[2], parts[3], reason});
  }
  return rows;
}

void check_omitted_corners(const std::vector<OmittedArc>& rows, const Kit& kit, const std::string& pending_path) {
  for (const auto& row : rows)
    for (const auto& corner : kit.corners) {
      if (corner.name != row.corner || !corner.aged()) continue;
      std::string fresh;
      for (const auto& other : kit.corners)
        if (!other.aged() && other.process == corner.process && other.vdd == corner.vdd && other.temp == corner.temp)
          fresh = other.name;
      throw std::runtime_error(pending_path + ": '" + row.key() + "' names the aged corner " + corner.name +
                               "; a row names the fresh corner whose model misses" +
                               (fresh.empty() ? std::string() : " (" + fresh + ")"));
    }
}

std::vector<ListedArc> listed_arcs(const CellResult& cell, const std::vector<OmittedArc>& rows,
                                   const std::string& fresh_corner) {
  std::vector<ListedArc> listed;
  for (const auto& row : rows) {
    if (row.corner != fresh_corner || row.cell != cell.cell) continue;

    // every timing group of the pin pair, both states of a non-unate arc
    std::size_t before = listed.size();
    for (const auto& arc : cell.arcs)
      if (arc.related == row.related && arc.output == row.output) listed.push_back({arc_label(arc), &row});
    if (listed.size() == before)
      throw std::runtime_error("'" + row.key() + "' leaves out " + row.related + " to " + row.output + ", which " +
                               cell.cell + " does not have");
  }
  return listed;
}

const OmittedArc* omitted_row(const std::vector<OmittedArc>& rows, const std::string& fresh_corner,
                              const std::string& cell, const std::string& related, const std::string& output) {
  for (const auto& row : rows)
    if (row.corner == fresh_corner && row.cell == cell && row.related == related && row.output == output) return &row;
  return nullptr;
}

void check_centre_figures(const CellResult& cell, const std::string& corner) {
  for (const auto& arc : cell.arcs) {
    if (!std::isfinite(arc.centre_of_bound))
      throw std::runtime_error(cell.cell + " " + arc_label(arc) + ": the stored centre figure is not a number");
    if (arc.centre_of_bound <= 1.0) continue;
    std::ostringstream text;
    text << "the " << corner << " library would hold " << cell.cell << " " << arc_label(arc)
         << ", whose aged-minus-fresh change at the grid-cell centres misses its bound by " << std::setprecision(4)
         << arc.centre_of_bound << " times (" << arc.centre_at << "); list it in signoff/pending to leave it out";
    throw std::runtime_error(text.str());
  }
}

bool listed_shift_miss(const Comparison& row, const std::vector<OmittedArc>& rows, const std::string& fresh_corner) {
  if (!(row.value_error_s <= row.value_bound_s) || !(row.shift_error_s > row.shift_bound_s)) return false;
  return omitted_row(rows, fresh_corner, row.cell, row.related, row.output) != nullptr;
}

}  // namespace jiwear
