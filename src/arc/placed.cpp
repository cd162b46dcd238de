// Placed models checked against their inputs
#include "jiwear/placed.hpp"

#include <algorithm>
#include <filesystem>
#include <iterator>
#include <map>
#include <optional>
#include <stdexcept>
#include <vector>

#include "jiwear/committed.hpp"

namespace fs = std::filesystem;

namespace jiwear {

namespace {

bool same_corner(const CornerConfig& left, const CornerConfig& right) {
  return left.name == right.name && left.process == right.process && left.vdd == right.vdd &&
         left.temp == right.temp && left.bti_duty == right.bti_duty && left.bti_stress_s == right.bti_stress_s;
}

std::vector<CornerConfig> fresh_corners(const Kit& kit) {
  std::vector<CornerConfig> fresh;
  std::copy_if(kit.corners.begin(), kit.corners.end(), std::back_inserter(fresh),
               [](const CornerConfig& corner) { return !corner.aged(); });
  return fresh;
}

std::vector<DigestEntry> without_kit_files(const std::vector<DigestEntry>& digest) {
  std::vector<DigestEntry> rest;
  std::copy_if(digest.begin(), digest.end(), std::back_inserter(rest),
               [](const DigestEntry& entry) { return entry.input != "kit" && entry.input != "limits"; });
  return rest;
}

// The kit file that a digest names, as a path from the working folder
std::string stored_kit_file(const Kit& kit, const std::vector<DigestEntry>& digest) {
  std::string file;
  for (const auto& entry : digest)
    if (entry.input == "kit") {
      if (!file.empty()) return "";
      file = entry.file;
    }
  if (file.empty() || file.rfind("$PDK_ROOT", 0) == 0) return "";
  return fs::path(file).is_absolute() ? file : (fs::path(kit.root) / file).string();
}

// Whether the kit is a copy of the one the model was made from, with aged corners of its own: every other input
// matches, and the kit that it was copied from matches the whole digest.
bool copy_of_model_kit(const Kit& kit, const CornerConfig& corner, const std::string& cell, const std::string& path,
                       const std::vector<DigestEntry>& stored, const std::vector<DigestEntry>& current) {
  std::string original_file = stored_kit_file(kit, stored);
  if (original_file.empty() || !fs::is_regular_file(original_file)) return false;
  if (!digest_differences(path, without_kit_files(stored), without_kit_files(current)).empty()) return false;
  try {
    Kit original = read_kit(original_file, kit.root);
    if (!same_but_aged_corners(kit, original)) return false;
    return digest_differences(path, stored, model_digest(original, original_file, original.corner(corner.name), cell))
        .empty();
  } catch (const std::exception&) {
    return false;
  }
}

}  // namespace

bool same_but_aged_corners(const Kit& left, const Kit& right) {
  auto same_flavours = [](const std::vector<Flavour>& a, const std::vector<Flavour>& b) {
    return std::equal(a.begin(), a.end(), b.begin(), b.end(),
                      [](const Flavour& x, const Flavour& y) { return x.model == y.model && x.type == y.type; });
  };
  auto same_processes = [](const std::map<std::string, ProcessConfig>& a, const std::map<std::string, ProcessConfig>& b) {
    return std::equal(a.begin(), a.end(), b.begin(), b.end(), [](const auto& x, const auto& y) {
      return x.first == y.first && x.second.section == y.second.section && x.second.header == y.second.header;
    });
  };
  auto same_cells = [](const std::vector<CellConfig>& a, const std::vector<CellConfig>& b) {
    return std::equal(a.begin(), a.end(), b.begin(), b.end(), [](const CellConfig& x, const CellConfig& y) {
      return x.name == y.name && x.inputs == y.inputs && x.outputs == y.outputs;
    });
  };
  auto same_axis = [](const std::optional<SlewAxis>& a, const std::optional<SlewAxis>& b) {
    return a.has_value() == b.has_value() && (!a || (a->first_s == b->first_s && a->last_s == b->last_s));
  };
  std::vector<CornerConfig> left_fresh = fresh_corners(left), right_fresh = fresh_corners(right);
  return left.name == right.name && left.library == right.library && left.root == right.root &&
         left.length_unit == right.length_unit && left.models == right.models && left.spiceinit == right.spiceinit &&
         left.lef == right.lef && left.extracted == right.extracted && left.environment == right.environment &&
         left.supplies.power == right.supplies.power && left.supplies.ground == right.supplies.ground &&
         same_flavours(left.flavours, right.flavours) && same_processes(left.processes, right.processes) &&
         same_cells(left.cells, right.cells) && same_axis(left.slew_axis, right.slew_axis) &&
         std::equal(left_fresh.begin(), left_fresh.end(), right_fresh.begin(), right_fresh.end(), same_corner);
}

CellResult read_placed_model(const Kit& kit, const std::string& kit_file, const CornerConfig& corner,
                             const std::string& cell, const std::string& path) {
  CommittedModel placed = read_committed_model(path);
  if (placed.model.corner != corner.name)
    throw std::runtime_error(path + " holds " + placed.model.cell + " at " + placed.model.corner + ", not " + cell +
                             " at " + corner.name);

  // the same inputs, or a copy of the model's kit with aged corners of its own
  std::vector<DigestEntry> current = model_digest(kit, kit_file, corner, cell);
  if (!digest_differences(path, placed.digest, current).empty() &&
      !copy_of_model_kit(kit, corner, cell, path, placed.digest, current))
    check_digest(path, placed.digest, current);
  return placed.model;
}

}  // namespace jiwear
