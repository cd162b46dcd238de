// Liberty writer
#pragma once

#include <map>
#include <string>
#include <vector>

#include "jiwear/characterise.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/liberty_header.hpp"

namespace jiwear {

struct LibraryContent {
  std::string name;
  const Kit* kit;
  const CornerConfig* corner;
  LibertyHeader header;
  std::vector<CellResult> cells;
  std::map<std::string, double> areas_um2;
};

std::string write_liberty(const LibraryContent& content);

}  // namespace jiwear
