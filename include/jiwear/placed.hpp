// Placed models checked against their inputs
#pragma once

#include <string>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"

namespace jiwear {

// Reads the model of a cell at a fresh corner from a placed model file (<char>/<corner>/<cell>.json) and refuses it,
// with the message of jiwear models, when its input digest differs from the kit's current inputs. A copy of the kit
// that the model was made from is taken when the copy differs from it in its limits file's path and its aged corners
// alone and the kit it was copied from still matches the digest, so that a copy can add its own DF and stress time.
CellResult read_placed_model(const Kit& kit, const std::string& kit_file, const CornerConfig& corner,
                             const std::string& cell, const std::string& path);

// Whether two kits read alike in every field but the limits file's path and the aged corners
bool same_but_aged_corners(const Kit& left, const Kit& right);

}  // namespace jiwear
