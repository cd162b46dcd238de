// Arcs left out of the aged libraries
#pragma once

#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/checks.hpp"
#include "jiwear/kit.hpp"

namespace jiwear {

// A row of signoff/pending keyed omitted:CORNER:CELL:RELATED:OUTPUT, where CORNER is the fresh corner whose arc model
// misses a bound. Every aged library written from that corner's model leaves the arc's cell out until the arc passes,
// whatever the aged corner's DF and stress time. The rest of the row gives the measured error.
struct OmittedArc {
  std::string corner;
  std::string cell;
  std::string related;
  std::string output;
  std::string reason;

  std::string key() const;
};

// The omitted rows of a pending file, whose other rows are passed over. A garbled omitted key, a row without a
// reason, a repeated row or a file that cannot be read is refused.
std::vector<OmittedArc> read_omitted_arcs(const std::string& pending_path);

// Refuses a row that names an aged corner of the kit, because a row names the fresh corner whose model misses. Rows
// of corners that the kit does not have belong to other kits and are passed over.
void check_omitted_corners(const std::vector<OmittedArc>& rows, const Kit& kit, const std::string& pending_path);

// A timing group that a row names
struct ListedArc {
  std::string label;  // "RELATED->OUTPUT", with " when ..." for a non-unate arc
  const OmittedArc* row;
};

// The timing groups of a cell that the rows of its model's fresh corner name, every group of each pin pair, so both
// states of a non-unate arc. A row of this cell and corner that names an arc the cell does not have is refused.
std::vector<ListedArc> listed_arcs(const CellResult& cell, const std::vector<OmittedArc>& rows,
                                   const std::string& fresh_corner);

// The row of the fresh corner that names the arc, or none
const OmittedArc* omitted_row(const std::vector<OmittedArc>& rows, const std::string& fresh_corner,
                              const std::string& cell, const std::string& related, const std::string& output);

// Refuses a cell bound for an aged library that still holds an arc whose stored centre figure (the worst
// aged-minus-fresh error at the grid-cell centres over its bound) is past 1, naming the arc, the figure and where it
// was measured. Such an arc must be left out by a pending row.
void check_centre_figures(const CellResult& cell, const std::string& corner);

// Whether a comparison missed only its aged-minus-fresh bound, on an arc that a row of this fresh corner leaves out of
// the aged libraries.
bool listed_shift_miss(const Comparison& row, const std::vector<OmittedArc>& rows, const std::string& fresh_corner);

}  // namespace jiwear
