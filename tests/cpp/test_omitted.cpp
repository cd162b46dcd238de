// Arcs left out of the aged libraries
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "jiwear/omitted.hpp"
#include "support.hpp"

namespace {

using jiwear::testing::expect_contains;
using jiwear::testing::failure_of;

class PendingFile : public jiwear::testing::FolderTest {
 protected:
  PendingFile() : FolderTest("jiwear_omitted_") {}
  std::string write(const std::string& text) {
    std::string path = (folder / "pending").string();
    std::ofstream(path) << text;
    return path;
  }
};

TEST_F(PendingFile, OnlyOmittedRowsAreRead) {
  auto rows = jiwear::read_omitted_arcs(write(
      "# Open items\n"
      "arc:benchmark                       2.4e5 queries a second\n"
      "\n"
      "omitted:tt:cell_a:B:Y               rise_transition shift 0.64 ps against 0.60 ps\n"
      "omitted:ss:cell_b:A1:Y              cell_fall 2.3 ps against 2 ps\n"));
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].corner, "tt");
  EXPECT_EQ(rows[0].key(), "omitted:tt:cell_a:B:Y");
  EXPECT_EQ(rows[0].cell, "cell_a");
  EXPECT_EQ(rows[0].related, "B");
  EXPECT_EQ(rows[0].output, "Y");
  EXPECT_EQ(rows[0].reason, "rise_transition shift 0.64 ps against 0.60 ps");
  EXPECT_EQ(rows[1].related, "A1");
  EXPECT_TRUE(jiwear::read_omitted_arcs(write("kit:sg13g2   not characterised yet\n")).empty());
}

TEST_F(PendingFile, GarbledOrRepeatedRowsAndAMissingFileAreRefused) {
  for (std::string row : {"omitted:tt:cell_a:B   too few fields\n",
                          "omitted:tt:cell_a:B:Y:Z   too many fields\n",
                          "omitted:tt::B:Y   an empty cell\n",
                          "omitted:tt:cell_a:B:Y:   a trailing colon\n",
                          "omitted:tt:cell_a:B:Y\n"}) {
    std::string message = failure_of([&] { jiwear::read_omitted_arcs(write(row)); });
    std::cout << "  " << message << std::endl;
    expect_contains(message, "line 1");
  }
  std::string message = failure_of([&] {
    jiwear::read_omitted_arcs(write("omitted:tt:cell_a:B:Y   first\nomitted:tt:cell_a:B:Y   again\n"));
  });
  expect_contains(message, "listed twice");
  expect_contains(failure_of([&] { jiwear::read_omitted_arcs((folder / "none").string()); }), "cannot read");
}

jiwear::CellResult two_arc_cell() {
  jiwear::CellResult cell{};
  cell.cell = "cell_a";
  for (const char* pin : {"A", "B"}) {
    jiwear::ArcResult arc;
    arc.related = pin;
    arc.output = "Y";
    cell.arcs.push_back(arc);
  }
  return cell;
}

TEST(ListedArcs, OnlyTheRowsOfTheModelsFreshCorner) {
  std::vector<jiwear::OmittedArc> rows{{"tt", "cell_a", "B", "Y", "shift miss"},
                                       {"tt", "cell_b", "A", "Y", "another cell"},
                                       {"ss", "cell_a", "A", "Y", "another fresh corner"}};
  jiwear::CellResult cell = two_arc_cell();
  auto listed = jiwear::listed_arcs(cell, rows, "tt");
  ASSERT_EQ(listed.size(), 1u);
  EXPECT_EQ(listed[0].label, "B->Y");
  EXPECT_EQ(listed[0].row, &rows[0]);
  EXPECT_EQ(cell.arcs.size(), 2u);
  EXPECT_EQ(jiwear::listed_arcs(cell, rows, "ss")[0].label, "A->Y");
  EXPECT_TRUE(jiwear::listed_arcs(cell, rows, "ff").empty());

  rows[0].related = "C";
  std::string message = failure_of([&] { jiwear::listed_arcs(cell, rows, "tt"); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "omitted:tt:cell_a:C:Y");
  expect_contains(message, "C to Y");
}

TEST(ListedArcs, EveryStateOfANonUnateArc) {
  jiwear::CellResult cell = two_arc_cell();
  for (const char* when : {"!A0&A1", "A0&!A1"}) {
    jiwear::ArcResult arc;
    arc.related = "S";
    arc.output = "Y";
    arc.when = when;
    cell.arcs.insert(cell.arcs.begin() + 1, arc);
  }
  std::vector<jiwear::OmittedArc> rows{{"tt", "cell_a", "S", "Y", "shift miss"}};
  std::vector<std::string> labels;
  for (const auto& arc : jiwear::listed_arcs(cell, rows, "tt")) labels.push_back(arc.label);
  EXPECT_EQ(labels, (std::vector<std::string>{"S->Y when A0&!A1", "S->Y when !A0&A1"}));
}

TEST(OmittedRow, NamesItsFreshCornerCellAndPins) {
  std::vector<jiwear::OmittedArc> rows{{"tt", "cell_a", "B", "Y", "shift miss"}};
  EXPECT_EQ(jiwear::omitted_row(rows, "tt", "cell_a", "B", "Y"), &rows[0]);
  EXPECT_EQ(jiwear::omitted_row(rows, "tt_aged", "cell_a", "B", "Y"), nullptr);
  EXPECT_EQ(jiwear::omitted_row(rows, "tt", "cell_b", "B", "Y"), nullptr);
  EXPECT_EQ(jiwear::omitted_row(rows, "tt", "cell_a", "A", "Y"), nullptr);
  EXPECT_EQ(jiwear::omitted_row(rows, "tt", "cell_a", "B", "X"), nullptr);
}

TEST(OmittedCorners, ARowOfAnAgedCornerIsRefused) {
  jiwear::Kit kit;
  kit.name = "kit_a";
  kit.corners = {{"tt", "tt", 1.8, 25.0, std::nullopt, std::nullopt}, {"tt_aged", "tt", 1.8, 25.0, 0.5, 1e8}};
  std::vector<jiwear::OmittedArc> rows{{"tt", "cell_a", "B", "Y", "shift miss"},
                                       {"typ", "cell_c", "A", "Y", "a row of another kit"}};
  EXPECT_NO_THROW(jiwear::check_omitted_corners(rows, kit, "pending"));
  rows.push_back({"tt_aged", "cell_a", "A", "Y", "keyed by the aged corner"});
  std::string message = failure_of([&] { jiwear::check_omitted_corners(rows, kit, "pending"); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "omitted:tt_aged:cell_a:A:Y");
  expect_contains(message, "the fresh corner whose model misses (tt)");
}

jiwear::Comparison row_of(const std::string& related, double value_error, double shift_error) {
  jiwear::Comparison row{};
  row.cell = "cell_a";
  row.related = related;
  row.output = "Y";
  row.quantity = "rise_transition";
  row.value_error_s = value_error;
  row.value_bound_s = 2e-12;
  row.shift_error_s = shift_error;
  row.shift_bound_s = 0.5e-12;
  return row;
}

TEST(ListedShiftMiss, OnlyAShiftMissOfAnArcListedAtItsFreshCorner) {
  std::vector<jiwear::OmittedArc> rows{{"tt", "cell_a", "B", "Y", "shift miss"}};
  EXPECT_TRUE(jiwear::listed_shift_miss(row_of("B", 1e-12, 0.501e-12), rows, "tt"));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 1e-12, 0.5e-12), rows, "tt"));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 2.001e-12, 0.6e-12), rows, "tt"));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("A", 1e-12, 0.6e-12), rows, "tt"));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 1e-12, 0.6e-12), rows, "ss"));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 1e-12, 0.0 / 0.0), rows, "tt"));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 0.0 / 0.0, 0.6e-12), rows, "tt"));
}

TEST(CentreFigure, JustPastTheBoundIsRefusedAndAListedArcIsNotJudged) {
  jiwear::CellResult cell = two_arc_cell();
  cell.arcs[0].centre_of_bound = 0.99;
  cell.arcs[1].centre_of_bound = 1.01;
  cell.arcs[1].centre_at = "fall_transition at 1400 ps, 110 fF";
  std::string message = failure_of([&] { jiwear::check_centre_figures(cell, "tt_aged"); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "cell_a B->Y");
  expect_contains(message, "1.01 times");

  // 0.99 alone is written
  jiwear::CellResult inside = two_arc_cell();
  inside.arcs[0].centre_of_bound = 0.99;
  EXPECT_NO_THROW(jiwear::check_centre_figures(inside, "tt_aged"));

  // the arc past its bound is listed, so its cell is left out of the aged library and not judged
  std::vector<jiwear::OmittedArc> rows{{"tt", "cell_a", "B", "Y", "centre figure 1.01"}};
  EXPECT_EQ(jiwear::listed_arcs(cell, rows, "tt").size(), 1u);

  cell.arcs[0].centre_of_bound = std::nan("");
  expect_contains(failure_of([&] { jiwear::check_centre_figures(cell, "tt_aged"); }), "not a number");
}

}  // namespace
