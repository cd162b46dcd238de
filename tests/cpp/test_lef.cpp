// LEF area reader tests
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

#include "jiwear/liberty_header.hpp"

namespace {

std::string source_path(const std::string& relative) { return std::string(JIWEAR_SOURCE_DIR) + "/" + relative; }

std::string kit_path(const std::string& relative) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw std::runtime_error("PDK_ROOT is not set, so the kit LEF files cannot be found");
  return std::string(root) + "/" + relative;
}

const std::string sky130_lef = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
const std::string sg13g2_lef = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
const std::string edge_path = source_path("tests/cases/lef/edge_macros.lef");

// Read SIZE x BY y of a macro with a plain pattern, independent of the reader
double size_product(const std::string& path, const std::string& cell) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open " + path);
  std::ostringstream stream;
  stream << file.rdbuf();
  std::string text = stream.str();

  std::size_t at = text.find("MACRO " + cell + "\n");
  if (at == std::string::npos) throw std::runtime_error("no MACRO " + cell + " in " + path);
  std::string macro = text.substr(at, 400);
  std::smatch match;
  if (!std::regex_search(macro, match, std::regex(R"(SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+))"))) {
    throw std::runtime_error("no SIZE for " + cell + " in " + path);
  }
  return std::stod(match[1].str()) * std::stod(match[2].str());
}

std::string failure(const std::string& path, const std::string& cell) {
  try {
    jiwear::lef_cell_area(path, cell);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << cell << " in " << path << " was read without an error";
  return "";
}

TEST(LefArea, Sky130Nand3FromKit) {
  double expected = size_product(kit_path(sky130_lef), "sky130_fd_sc_hd__nand3_2");
  std::cout << "  kit SIZE product " << expected << " um^2\n";
  EXPECT_DOUBLE_EQ(jiwear::lef_cell_area(kit_path(sky130_lef), "sky130_fd_sc_hd__nand3_2"), expected);
  EXPECT_DOUBLE_EQ(jiwear::lef_cell_area(source_path("tests/fixtures/lef/sky130_fd_sc_hd.nand3.lef"),
                                         "sky130_fd_sc_hd__nand3_2"),
                   expected);
}

TEST(LefArea, Sky130NeighbourMacroIsSeparate) {
  std::string fixture = source_path("tests/fixtures/lef/sky130_fd_sc_hd.nand3.lef");
  double nand3_4 = size_product(kit_path(sky130_lef), "sky130_fd_sc_hd__nand3_4");
  EXPECT_DOUBLE_EQ(jiwear::lef_cell_area(fixture, "sky130_fd_sc_hd__nand3_4"), nand3_4);
  EXPECT_NE(jiwear::lef_cell_area(fixture, "sky130_fd_sc_hd__nand3_2"), nand3_4);
}

TEST(LefArea, Sg13g2Nor2IgnoresTheSiteSize) {
  double expected = size_product(kit_path(sg13g2_lef), "sg13g2_nor2_1");
  EXPECT_DOUBLE_EQ(jiwear::lef_cell_area(kit_path(sg13g2_lef), "sg13g2_nor2_1"), expected);
  EXPECT_DOUBLE_EQ(jiwear::lef_cell_area(source_path("tests/fixtures/lef/sg13g2_stdcell.nor2_1.lef"), "sg13g2_nor2_1"),
                   expected);
}

TEST(LefArea, CommentsAndAttachedSemicolon) {
  EXPECT_DOUBLE_EQ(jiwear::lef_cell_area(edge_path, "cell_sized"), 1.5 * 2.0);
  EXPECT_DOUBLE_EQ(jiwear::lef_cell_area(edge_path, "cell_tiny"), 0.001 * 2.0);
}

TEST(LefArea, MissingMacroFails) {
  std::string message = failure(source_path("tests/fixtures/lef/sg13g2_stdcell.nor2_1.lef"), "sky130_fd_sc_hd__nand3_2");
  EXPECT_NE(message.find("no MACRO sky130_fd_sc_hd__nand3_2"), std::string::npos) << message;
}

TEST(LefArea, MissingFileFails) {
  std::string message = failure(source_path("tests/cases/lef/absent.lef"), "cell_sized");
  EXPECT_NE(message.find("absent.lef"), std::string::npos) << message;
}

struct BadMacro {
  std::string cell;
  std::string expected;  // part of the message
};

void PrintTo(const BadMacro& item, std::ostream* out) { *out << item.cell; }

class LefAreaBad : public testing::TestWithParam<BadMacro> {};

TEST_P(LefAreaBad, Fails) {
  const BadMacro& bad = GetParam();
  std::string message = failure(edge_path, bad.cell);
  std::cout << "  " << bad.cell << ": " << message << "\n";
  EXPECT_NE(message.find("edge_macros.lef"), std::string::npos) << message;
  EXPECT_NE(message.find(bad.expected), std::string::npos) << message;
}

INSTANTIATE_TEST_SUITE_P(Cases, LefAreaBad,
                         testing::Values(BadMacro{"cell_property_only", "no MACRO cell_property_only"},
                                         BadMacro{"cell_no_size", "MACRO cell_no_size has no SIZE"},
                                         BadMacro{"cell_garbled", "SIZE holds '1.5x'"},
                                         BadMacro{"cell_zero", "SIZE holds '0', not a positive number"},
                                         BadMacro{"cell_no_by", "not written as <x> BY <y>"},
                                         BadMacro{"cell_size_twice", "has SIZE twice"},
                                         BadMacro{"cell_defined_twice", "defined a second time"},
                                         BadMacro{"cell_open", "has no END cell_open"}),
                         [](const testing::TestParamInfo<BadMacro>& info) { return info.param.cell; });

}  // namespace
