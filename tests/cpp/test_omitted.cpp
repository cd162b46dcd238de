// Arcs left out of a written library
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
      "omitted:tt_aged:cell_a:B:Y          rise_transition shift 0.64 ps against 0.60 ps\n"
      "omitted:tt:cell_b:A1:Y              cell_fall 2.3 ps against 2 ps\n"));
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].corner, "tt_aged");
  EXPECT_EQ(rows[0].cell, "cell_a");
  EXPECT_EQ(rows[0].related, "B");
  EXPECT_EQ(rows[0].output, "Y");
  EXPECT_EQ(rows[0].reason, "rise_transition shift 0.64 ps against 0.60 ps");
  EXPECT_EQ(rows[1].related, "A1");
  EXPECT_TRUE(jiwear::read_omitted_arcs(write("kit:sg13g2   not characterised yet\n")).empty());
}

TEST_F(PendingFile, GarbledOrRepeatedRowsAndAMissingFileAreRefused) {
  for (std::string row : {"omitted:tt_aged:cell_a:B   too few fields\n",
                          "omitted:tt_aged:cell_a:B:Y:Z   too many fields\n",
                          "omitted:tt_aged::B:Y   an empty cell\n",
                          "omitted:tt_aged:cell_a:B:Y:   a trailing colon\n",
                          "omitted:tt_aged:cell_a:B:Y\n"}) {
    std::string message = failure_of([&] { jiwear::read_omitted_arcs(write(row)); });
    std::cout << "  " << message << std::endl;
    expect_contains(message, "line 1");
  }
  std::string message = failure_of([&] {
    jiwear::read_omitted_arcs(write("omitted:tt_aged:cell_a:B:Y   first\nomitted:tt_aged:cell_a:B:Y   again\n"));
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

TEST(LeaveOutArcs, OnlyTheListedArcAtItsCorner) {
  std::vector<jiwear::OmittedArc> rows{{"tt_aged", "cell_a", "B", "Y", "shift miss"},
                                       {"tt_aged", "cell_b", "A", "Y", "another cell"}};
  jiwear::CellResult aged = two_arc_cell();
  EXPECT_EQ(jiwear::leave_out_arcs(aged, rows, "tt_aged"), std::vector<std::string>{"B->Y"});
  ASSERT_EQ(aged.arcs.size(), 1u);
  EXPECT_EQ(aged.arcs[0].related, "A");

  jiwear::CellResult fresh = two_arc_cell();
  EXPECT_TRUE(jiwear::leave_out_arcs(fresh, rows, "tt").empty());
  EXPECT_EQ(fresh.arcs.size(), 2u);

  rows[0].related = "C";
  jiwear::CellResult other = two_arc_cell();
  std::string message = failure_of([&] { jiwear::leave_out_arcs(other, rows, "tt_aged"); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "C to Y");
}

TEST(LeaveOutArcs, EveryStateOfANonUnateArc) {
  jiwear::CellResult cell = two_arc_cell();
  for (const char* when : {"!A0&A1", "A0&!A1"}) {
    jiwear::ArcResult arc;
    arc.related = "S";
    arc.output = "Y";
    arc.when = when;
    cell.arcs.insert(cell.arcs.begin() + 1, arc);
  }
  std::vector<jiwear::OmittedArc> rows{{"tt_aged", "cell_a", "S", "Y", "shift miss"}};
  EXPECT_EQ(jiwear::leave_out_arcs(cell, rows, "tt_aged"),
            (std::vector<std::string>{"S->Y when A0&!A1", "S->Y when !A0&A1"}));
  ASSERT_EQ(cell.arcs.size(), 2u);
  EXPECT_EQ(cell.arcs[0].related, "A");
  EXPECT_EQ(cell.arcs[1].related, "B");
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

TEST(ListedShiftMiss, OnlyAShiftMissOfAListedArcAtAnAgedCorner) {
  std::vector<jiwear::OmittedArc> rows{{"tt_aged", "cell_a", "B", "Y", "shift miss"}};
  std::vector<std::string> aged{"tt_aged"};
  EXPECT_TRUE(jiwear::listed_shift_miss(row_of("B", 1e-12, 0.501e-12), rows, aged));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 1e-12, 0.5e-12), rows, aged));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 2.001e-12, 0.6e-12), rows, aged));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("A", 1e-12, 0.6e-12), rows, aged));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 1e-12, 0.6e-12), rows, {"ss_aged"}));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 1e-12, 0.0 / 0.0), rows, aged));
  EXPECT_FALSE(jiwear::listed_shift_miss(row_of("B", 0.0 / 0.0, 0.6e-12), rows, aged));
}

TEST(CentreFigure, JustPastTheBoundIsRefusedAndAListedArcIsWritten) {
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

  // the arc past its bound, left out by a pending row, leaves the rest to be written
  std::vector<jiwear::OmittedArc> rows{{"tt_aged", "cell_a", "B", "Y", "centre figure 1.01"}};
  jiwear::leave_out_arcs(cell, rows, "tt_aged");
  EXPECT_NO_THROW(jiwear::check_centre_figures(cell, "tt_aged"));
  ASSERT_EQ(cell.arcs.size(), 1u);
  EXPECT_EQ(cell.arcs[0].related, "A");

  cell.arcs[0].centre_of_bound = std::nan("");
  expect_contains(failure_of([&] { jiwear::check_centre_figures(cell, "tt_aged"); }), "not a number");
}

}  // namespace
