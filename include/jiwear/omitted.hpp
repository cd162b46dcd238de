// Arcs left out of a written library
#pragma once

#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/checks.hpp"

namespace jiwear {

// A row of signoff/pending keyed omitted:CORNER:CELL:RELATED:OUTPUT: an arc whose model misses a bound at that
// corner, which the corner's library leaves out until it passes. The rest of the row gives the measured error.
struct OmittedArc {
  std::string corner;
  std::string cell;
  std::string related;
  std::string output;
  std::string reason;
};

// The omitted rows of a pending file, whose other rows are passed over. A garbled omitted key, a row without a
// reason, a repeated row or a file that cannot be read is refused.
std::vector<OmittedArc> read_omitted_arcs(const std::string& pending_path);

// Removes the arcs that the rows leave out of this cell at this corner, every timing group of the pin pair, and returns
// their labels ("RELATED->OUTPUT", with " when ..." for a non-unate arc). A row of this cell and corner that names an
// arc the cell does not have is refused.
std::vector<std::string> leave_out_arcs(CellResult& cell, const std::vector<OmittedArc>& rows,
                                        const std::string& corner);

// Refuses a cell bound for an aged library that still holds an arc whose stored centre figure (the worst
// aged-minus-fresh error at the grid-cell centres over its bound) is past 1, naming the arc, the figure and where it
// was measured. Such an arc must be left out by a pending row.
void check_centre_figures(const CellResult& cell, const std::string& corner);

// Whether a comparison missed only its aged-minus-fresh bound, on an arc that is left out of one of the aged corners.
bool listed_shift_miss(const Comparison& row, const std::vector<OmittedArc>& rows,
                       const std::vector<std::string>& aged_corners);

}  // namespace jiwear
