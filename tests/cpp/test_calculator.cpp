// Calculator and jiwear delay
#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "jiwear/calculator.hpp"
#include "jiwear/characterise.hpp"
#include "jiwear/committed.hpp"
#include "jiwear/kit.hpp"
#include "jiwear/spice.hpp"
#include "jiwear/stress.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::testing::expect_contains;
using jiwear::testing::FolderTest;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kKit = "tests/cases/kit/calculator.toml";
const std::string kCell = "sky130_fd_sc_hd__nand3_2";
const std::string kFits = kRoot + "/tests/cases/arc_model/sky130hd_tt_fits.json";

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

const std::vector<double> kSlews{20 * ps, 100 * ps, 500 * ps};
const std::vector<double> kLoads{1 * fF, 10 * fF, 50 * fF};

// Table with unequal corners: base plus a slope in slew and a larger one in load
jiwear::Table ramp(double base_ps) {
  jiwear::Table table(kSlews.size(), std::vector<double>(kLoads.size()));
  for (std::size_t i = 0; i < kSlews.size(); ++i)
    for (std::size_t j = 0; j < kLoads.size(); ++j) table[i][j] = (base_ps + 3.0 * i + 11.0 * j) * ps;
  return table;
}

// Side state B=1, C=1 with the given fresh delays, no shift response
jiwear::StateTables state_of(double rise_ps, double fall_ps, std::size_t groups) {
  jiwear::StateTables state;
  state.side = {{"B", true}, {"C", true}};
  state.positive = false;
  state.fresh = {ramp(rise_ps), ramp(20.0), ramp(fall_ps), ramp(15.0)};
  state.groups.assign(groups, jiwear::Sensitivity{});
  for (auto& response : state.groups) response.zero = true;
  return state;
}

jiwear::Kit test_kit() { return jiwear::read_kit(kRoot + "/" + kKit, kRoot); }

// nand3_2 model with one arc A to Y of the two given states, in that order
jiwear::CellResult model_of(const std::vector<jiwear::StateTables>& states) {
  jiwear::Kit kit = test_kit();
  jiwear::Subcircuit netlist =
      jiwear::read_subcircuit(kit.path(kit.extracted, kCell), kCell, kit.flavours, kit.length_unit);
  jiwear::CellResult cell;
  cell.cell = kCell;
  cell.corner = "tt";
  cell.vdd = 1.8;
  cell.slews_s = kSlews;
  cell.loads_f = kLoads;
  cell.sensitivity_slews = {0, 2};
  cell.sensitivity_loads = {0, 2};
  cell.groups = jiwear::transistor_groups(netlist, kFits);
  jiwear::ArcResult arc;
  arc.related = "A";
  arc.output = "Y";
  arc.sense = "negative_unate";
  arc.states = states;
  cell.arcs = {arc};
  cell.capacitance = {{"A", {2 * fF, 2 * fF}}, {"B", {2 * fF, 2 * fF}}, {"C", {2 * fF, 2 * fF}}};
  cell.functions = {{"Y", "!(A&B&C)"}};
  cell.worst_between_points_pct = 1.0;
  cell.worst_between_points_ps = 1.0;
  cell.worst_between_points_of_bound = 0.5;
  cell.worst_between_points_at = "hand-made model";
  cell.transients = 0;
  cell.settle_loads_f = {1 * fF, 50 * fF};
  cell.settle_transitions_s = {10 * ps, 200 * ps};
  jiwear::set_liberty_tables(cell, std::vector<double>(cell.groups.size(), 0.0));
  return cell;
}

std::size_t nand3_groups() {
  jiwear::Kit kit = test_kit();
  jiwear::Subcircuit netlist =
      jiwear::read_subcircuit(kit.path(kit.extracted, kCell), kCell, kit.flavours, kit.length_unit);
  return jiwear::transistor_groups(netlist, kFits).size();
}

class CalculatorTest : public FolderTest {
 protected:
  CalculatorTest() : FolderTest("jiwear_calculator_") {}

  // writes the model where the calculator and jiwear delay look for it, with the digest of the test kit's inputs
  void write_model(const jiwear::CellResult& cell) {
    jiwear::Kit kit = test_kit();
    jiwear::write_committed_model((folder / "tt" / (kCell + ".json")).string(), cell,
                                  jiwear::model_digest(kit, kRoot + "/" + kKit, kit.corner("tt"), kCell),
                                  "calculator test model, written by the test");
  }

  jiwear::Answer ask(bool rising, double slew, double load) {
    jiwear::Kit kit = test_kit();
    jiwear::Calculator calculator(kit, kit.corner("tt"), folder.string());
    return calculator.answer({kCell, "A", "Y", rising, slew, load, 0.5, 1e8, true});
  }

  // runs jiwear delay from the repository root; returns its exit status and what it printed
  std::pair<int, std::string> delay_command(const std::string& edge, double slew_ps, double load_ff) {
    std::ostringstream command;
    command << "cd '" << kRoot << "' && '" << JIWEAR_BINARY << "' delay --kit " << kKit << " --corner tt --cell "
            << kCell << " --related A --output Y --edge " << edge << " --slew-ps " << std::setprecision(17) << slew_ps
            << " --load-ff " << load_ff << " --duty 0.5 --time 1e8 --char '" << folder.string() << "'";
    return jiwear::testing::run_command(command.str());
  }
};

double printed(const std::string& output, const std::string& key) {
  std::istringstream lines(output);
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(key + " ", 0) == 0) return std::stod(line.substr(key.size() + 1));
  throw std::runtime_error("jiwear delay printed no " + key + ": " + output);
}

TEST_F(CalculatorTest, SlowestOfTwoSideStatesInBothOrders) {
  // state one is slower rising (100 against 80 ps), state two slower falling (70 against 50 ps)
  std::size_t groups = nand3_groups();
  for (bool one_first : {true, false}) {
    SCOPED_TRACE(one_first ? "one first" : "two first");
    jiwear::StateTables one = state_of(100.0, 50.0, groups), two = state_of(80.0, 70.0, groups);
    two.side = {{"B", true}, {"C", false}};
    write_model(model_of(one_first ? std::vector<jiwear::StateTables>{one, two}
                                   : std::vector<jiwear::StateTables>{two, one}));

    // off the grid in both axes, in the last interval: 300 ps is halfway, 30 fF halfway
    jiwear::Answer rise = ask(true, 300 * ps, 30 * fF);
    jiwear::Answer fall = ask(false, 300 * ps, 30 * fF);
    std::cout << "  rise " << rise.fresh_delay_s / ps << " ps, fall " << fall.fresh_delay_s / ps << " ps" << std::endl;
    // base + 3 x 1.5 + 11 x 1.5
    EXPECT_NEAR(rise.fresh_delay_s, (100.0 + 4.5 + 16.5) * ps, 1e-6 * ps);
    EXPECT_NEAR(fall.fresh_delay_s, (70.0 + 4.5 + 16.5) * ps, 1e-6 * ps);

    auto [status_rise, text_rise] = delay_command("rise", 300.0, 30.0);
    auto [status_fall, text_fall] = delay_command("fall", 300.0, 30.0);
    ASSERT_EQ(status_rise, 0) << text_rise;
    ASSERT_EQ(status_fall, 0) << text_fall;
    EXPECT_NEAR(printed(text_rise, "fresh_delay_ps"), 121.0, 1e-3);
    EXPECT_NEAR(printed(text_fall, "fresh_delay_ps"), 91.0, 1e-3);
  }
}

// Two timing groups of A to Y with their own whens, as a non-unate arc has them: each query names its state and gets
// that state's table, not the slower one
jiwear::CellResult two_state_model(bool slow_first, std::size_t groups) {
  jiwear::StateTables slow = state_of(100.0, 50.0, groups), fast = state_of(80.0, 70.0, groups);
  fast.side = {{"B", true}, {"C", false}};
  fast.positive = true;
  jiwear::CellResult cell = model_of({slow});
  jiwear::ArcResult first = cell.arcs[0], second = cell.arcs[0];
  first.when = jiwear::when_of(slow.side);
  first.sdf_cond = jiwear::sdf_cond_of(slow.side);
  second.sense = "positive_unate";
  second.states = {fast};
  second.when = jiwear::when_of(fast.side);
  second.sdf_cond = jiwear::sdf_cond_of(fast.side);
  cell.arcs = slow_first ? std::vector<jiwear::ArcResult>{first, second} : std::vector<jiwear::ArcResult>{second, first};
  jiwear::set_liberty_tables(cell, std::vector<double>(cell.groups.size(), 0.0));
  jiwear::check_model(cell);
  return cell;
}

TEST_F(CalculatorTest, EachStateOfANonUnateArcInBothOrders) {
  std::size_t groups = nand3_groups();
  for (bool slow_first : {true, false}) {
    SCOPED_TRACE(slow_first ? "slow first" : "fast first");
    write_model(two_state_model(slow_first, groups));
    jiwear::Kit kit = test_kit();
    jiwear::Calculator calculator(kit, kit.corner("tt"), folder.string());
    auto ask_state = [&](const std::string& when, bool rising) {
      return calculator.answer({kCell, "A", "Y", rising, 300 * ps, 30 * fF, 0.5, 1e8, true, when}).fresh_delay_s;
    };

    // off the grid in the last interval of both axes: base + 3 x 1.5 + 11 x 1.5
    EXPECT_NEAR(ask_state("B&C", true), 121.0 * ps, 1e-6 * ps);
    EXPECT_NEAR(ask_state("B&!C", true), 101.0 * ps, 1e-6 * ps);
    EXPECT_NEAR(ask_state("B&C", false), 71.0 * ps, 1e-6 * ps);
    EXPECT_NEAR(ask_state("B&!C", false), 91.0 * ps, 1e-6 * ps);
    std::cout << "  B&C rise " << ask_state("B&C", true) / ps << " ps, B&!C rise " << ask_state("B&!C", true) / ps
              << " ps" << std::endl;

    // a missing state and one that the model does not have
    std::string missing = jiwear::testing::any_failure_of([&] { ask_state("", true); });
    std::cout << "  no state: " << missing << std::endl;
    expect_contains(missing, "is non-unate: name its state, one of ");
    std::string unknown = jiwear::testing::any_failure_of([&] { ask_state("!B&C", true); });
    std::cout << "  other state: " << unknown << std::endl;
    expect_contains(unknown, "has no state !B&C");
    EXPECT_THROW(ask_state("!B&C", true), std::invalid_argument);
  }

  // jiwear delay takes the state with --when
  std::ostringstream command;
  command << "cd '" << kRoot << "' && '" << JIWEAR_BINARY << "' delay --kit " << kKit << " --corner tt --cell " << kCell
          << " --related A --output Y --when 'B&!C' --edge rise --slew-ps 300 --load-ff 30 --duty 0.5 --time 1e8 "
          << "--char '" << folder.string() << "'";
  auto [status, text] = jiwear::testing::run_command(command.str());
  ASSERT_EQ(status, 0) << text;
  expect_contains(text, "A->Y when B&!C output rise");
  EXPECT_NEAR(printed(text, "fresh_delay_ps"), 101.0, 1e-3);
  auto [refused, message] = delay_command("rise", 300.0, 30.0);
  std::cout << "  jiwear delay without --when: exit " << refused << ", " << message;
  EXPECT_EQ(refused, 2);
}

TEST_F(CalculatorTest, UnateArcTakesNoState) {
  write_model(model_of({state_of(100.0, 50.0, nand3_groups())}));
  jiwear::Kit kit = test_kit();
  jiwear::Calculator calculator(kit, kit.corner("tt"), folder.string());
  std::string message = jiwear::testing::any_failure_of(
      [&] { calculator.answer({kCell, "A", "Y", true, 300 * ps, 30 * fF, 0.5, 1e8, true, "B&C"}); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "is unate and takes no state");
}

// A unit of the sixth significant digit of a value
double sixth_digit(double value) { return std::pow(10.0, std::floor(std::log10(value)) - 5); }

TEST_F(CalculatorTest, QueryJustPastEachAxisEndIsRefused) {
  std::size_t groups = nand3_groups();
  write_model(model_of({state_of(100.0, 50.0, groups)}));
  struct Probe {
    std::string label;
    double slew, load;
    std::string unit;
  };
  auto past = [](double end, double sign) { return end + sign * 0.6 * sixth_digit(end); };
  for (const Probe& probe : {Probe{"slew below", past(kSlews.front(), -1), 10 * fF, "ps"},
                             Probe{"slew above", past(kSlews.back(), 1), 10 * fF, "ps"},
                             Probe{"load below", 100 * ps, past(kLoads.front(), -1), "fF"},
                             Probe{"load above", 100 * ps, past(kLoads.back(), 1), "fF"}}) {
    SCOPED_TRACE(probe.label);
    std::string message = jiwear::testing::any_failure_of([&] { ask(true, probe.slew, probe.load); });
    std::cout << "  calculator, " << probe.label << ": " << message << std::endl;
    expect_contains(message, "outside");
    expect_contains(message, " " + probe.unit + " to ");

    auto [status, text] = delay_command("rise", probe.slew / ps, probe.load / fF);
    std::cout << "  jiwear delay, " << probe.label << ": exit " << status << ", " << text.substr(0, text.find('\n'))
              << std::endl;
    EXPECT_EQ(status, 2);
    expect_contains(text, "outside");
  }

  // the ends themselves are answered, and so is a value within half a unit of their sixth digit, as the end
  EXPECT_NO_THROW(ask(true, kSlews.back(), kLoads.back()));
  EXPECT_EQ(delay_command("fall", kSlews.front() / ps, kLoads.front() / fF).first, 0);
  jiwear::Answer end = ask(true, kSlews.back(), kLoads.front());
  jiwear::Answer near = ask(true, kSlews.back() + 0.4 * sixth_digit(kSlews.back()),
                            kLoads.front() - 0.4 * sixth_digit(kLoads.front()));
  EXPECT_EQ(near.fresh_delay_s, end.fresh_delay_s);
  EXPECT_EQ(near.aged_slew_s, end.aged_slew_s);
}

TEST(OntoAxis, PrintedEndIsTakenAndJustPastHalfAUnitIsRefused) {
  // the load axis of the example, whose end Liberty prints as 278.399 fF
  const std::vector<double> loads{0.5 * fF, 2.78399e-13};
  auto onto = [&](double load_ff) { return jiwear::onto_axis(load_ff * fF, loads, "load", fF, "fF", "cell"); };
  EXPECT_EQ(onto(278.399), loads.back());
  EXPECT_EQ(onto(278.39944), loads.back());
  EXPECT_EQ(onto(278.39856), loads.back());
  EXPECT_EQ(onto(0.4999996), loads.front());
  EXPECT_EQ(onto(100.0), 100.0 * fF);
  for (double load_ff : {278.39956, 0.4999994}) {
    std::string message = jiwear::testing::any_failure_of([&] { onto(load_ff); });
    std::cout << "  " << load_ff << " fF: " << message << std::endl;
    expect_contains(message, "fF is outside the load axis of cell, 0.5 fF to 278.399 fF");
  }
}

TEST_F(CalculatorTest, ShiftJustPastVddMinusVthIsRefused) {
  jiwear::Kit kit = test_kit();
  jiwear::Subcircuit netlist =
      jiwear::read_subcircuit(kit.path(kit.extracted, kCell), kCell, kit.flavours, kit.length_unit);
  std::map<std::string, double> means;
  for (const auto& row : jiwear::transistor_shifts(netlist, kit.supplies, {"A", "B", "C"}, 0.5, 1e8))
    means[row.device->name] = row.moments.mean_mv * 1e-3;

  std::size_t groups = nand3_groups();
  jiwear::CellResult cell = model_of({state_of(100.0, 50.0, groups)});
  std::size_t pull_up = cell.groups.size();
  for (std::size_t g = 0; g < cell.groups.size(); ++g)
    if (cell.groups[g].gate == "A" && cell.groups[g].type == jiwear::DeviceType::pmos) pull_up = g;
  ASSERT_LT(pull_up, cell.groups.size());
  double shift = jiwear::group_shifts(cell, means)[pull_up];
  std::cout << "  " << cell.groups[pull_up].name << " shift at DF 0.5 after 1e8 s: " << shift * 1e3 << " mV"
            << std::endl;

  // headroom just above the shift is answered, just below it refused; the committed model holds six digits, so the
  // threshold steps by a unit of the sixth digit on either side of Vdd - shift
  double limit = cell.vdd - shift;
  double unit = std::pow(10.0, std::floor(std::log10(limit)) - 5);
  cell.groups[pull_up].vth_v = std::floor(limit / unit) * unit;
  write_model(cell);
  EXPECT_NO_THROW(ask(true, 100 * ps, 10 * fF));
  EXPECT_EQ(delay_command("rise", 100.0, 10.0).first, 0);

  cell.groups[pull_up].vth_v = std::ceil(limit / unit) * unit;
  write_model(cell);
  std::string message = jiwear::testing::failure_of([&] { ask(true, 100 * ps, 10 * fF); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, cell.groups[pull_up].name);
  expect_contains(message, "Vdd - Vth");
  auto [status, text] = delay_command("rise", 100.0, 10.0);
  EXPECT_NE(status, 0);
  expect_contains(text, "Vdd - Vth");
}

// Every command that reads a model refuses one whose own numbers were changed

// The text with its second line holding the SHA-256 of the rest, as the writer leaves it
std::string resealed(const std::string& text) {
  std::size_t first = text.find('\n');
  std::size_t second = text.find('\n', first + 1);
  return text.substr(0, first + 1) + " \"sha256\": \"" + jiwear::committed_self_digest(text) + "\",\n" +
         text.substr(second + 1);
}

std::string with_first(const std::string& text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the model");
  return text.substr(0, at) + to + text.substr(at + from.size());
}

class ModelReaders : public CalculatorTest {
 protected:
  std::string model_path() const { return (folder / "tt" / (kCell + ".json")).string(); }
  std::string good_text() {
    write_model(model_of({state_of(100.0, 50.0, nand3_groups())}));
    return jiwear::spice::read_text(model_path());
  }

  // jiwear models reads char/<kit>/<corner>/ under the working folder, so it runs in a root of the test's own
  std::pair<int, std::string> models_command() const {
    fs::path root = folder / "root";
    fs::create_directories(root / "char" / "sky130hd" / "tt");
    for (const char* linked : {"decks", "include", "signoff", "src", "tests"})
      if (!fs::exists(root / linked)) fs::create_directory_symlink(kRoot + "/" + linked, root / linked);
    fs::copy_file(model_path(), root / "char" / "sky130hd" / "tt" / (kCell + ".json"),
                  fs::copy_options::overwrite_existing);
    return jiwear::testing::run_command("cd '" + root.string() + "' && '" + JIWEAR_BINARY + "' models --kit '" +
                                        kRoot + "/" + kKit + "' --corner tt --out '" + (folder / "placed").string() +
                                        "'");
  }
  std::pair<int, std::string> liberty_command(const std::string& out) const {
    return jiwear::testing::run_command("cd '" + kRoot + "' && '" + JIWEAR_BINARY + "' liberty --kit " + kKit +
                                        " --corner tt --char '" + folder.string() + "' --out '" + out + "'");
  }

  // the three readers each refuse the model, naming the file and the defect
  void expect_refused(const std::string& defect) {
    auto [models, models_text] = models_command();
    auto [liberty, liberty_text] = liberty_command((folder / "lib" / "test.lib").string());
    auto [delay, delay_text] = delay_command("rise", 100.0, 10.0);
    for (const auto& [status, text, name] : {std::tuple{models, models_text, "models"},
                                             std::tuple{liberty, liberty_text, "liberty"},
                                             std::tuple{delay, delay_text, "delay"}}) {
      SCOPED_TRACE(name);
      std::string line = text.substr(text.find(kCell + ".json"));
      std::cout << "  jiwear " << name << ": exit " << status << ", " << line.substr(0, line.find('\n')) << std::endl;
      EXPECT_EQ(status, 1);
      expect_contains(text, kCell + ".json");
      expect_contains(text, defect);
    }
  }
};

TEST_F(ModelReaders, GoodModelIsRead) {
  good_text();
  auto [delay, delay_text] = delay_command("rise", 100.0, 10.0);
  EXPECT_EQ(delay, 0) << delay_text;
  auto [liberty, liberty_text] = liberty_command((folder / "lib" / "test.lib").string());
  EXPECT_EQ(liberty, 0) << liberty_text;

  // jiwear models reads it and then refuses it, because in its own root the kit file lies outside the root
  auto [models, models_text] = models_command();
  std::cout << "  " << models_text.substr(0, models_text.find('\n')) << std::endl;
  EXPECT_EQ(models, 1);
  expect_contains(models_text, "differ from those it was made from");
}

TEST_F(ModelReaders, ChangedTableValueIsRefused) {
  std::string text = good_text();
  jiwear::spice::write_text(model_path(), with_first(text, "1e-10", "9.99999e-10"));
  expect_refused("it was changed after make characterise wrote it");
}

TEST_F(ModelReaders, DuplicateTableKeyIsRefused) {
  std::string text = good_text();
  jiwear::spice::write_text(model_path(),
                            resealed(with_first(text, "\"cell_fall\": [", "\"cell_fall\": [[1e-10]],\n\"cell_fall\": [")));
  expect_refused("a key is repeated, out of order or not read");
}

TEST_F(ModelReaders, TableUnderAZeroGroupIsRefused) {
  std::string text = good_text();
  jiwear::spice::write_text(model_path(), resealed(with_first(text, "{\"zero\": true}",
                                                              "{\"linear\": {\"cell_fall\": [[1e-10]]}, \"zero\": true}")));
  expect_refused("the parsed model prints differently");
}

TEST_F(ModelReaders, CellOtherThanItsFileNameIsRefused) {
  jiwear::CellResult other = model_of({state_of(100.0, 50.0, nand3_groups())});
  other.cell = "sky130_fd_sc_hd__nand3_1";
  write_model(other);
  expect_refused("holds the model of sky130_fd_sc_hd__nand3_1, not of " + kCell);
}

TEST_F(ModelReaders, FailedLibraryLeavesTheOldOneAsItWas) {
  good_text();
  std::string out = (folder / "lib" / "test.lib").string();
  ASSERT_EQ(liberty_command(out).first, 0);
  std::string before = jiwear::spice::read_text(out);

  jiwear::CellResult other = model_of({state_of(100.0, 50.0, nand3_groups())});
  other.cell = "sky130_fd_sc_hd__nand3_1";
  write_model(other);
  auto [status, text] = liberty_command(out);
  std::cout << "  exit " << status << ", " << text.substr(text.rfind("jiwear liberty")) << std::endl;
  EXPECT_EQ(status, 1);
  EXPECT_EQ(jiwear::spice::read_text(out), before);
  EXPECT_EQ(text.find("wrote"), std::string::npos);
}

TEST_F(CalculatorTest, OneCalculatorAnswersAlternatingQueriesAsFreshOnes) {
  std::size_t groups = nand3_groups();
  jiwear::CellResult cell = model_of({state_of(100.0, 50.0, groups)});
  jiwear::ArcResult second = cell.arcs[0];
  second.related = "B";
  for (auto& state : second.states) state.fresh = {ramp(140.0), ramp(25.0), ramp(90.0), ramp(18.0)};
  cell.arcs.push_back(second);
  jiwear::set_liberty_tables(cell, std::vector<double>(cell.groups.size(), 0.0));
  write_model(cell);

  jiwear::Kit kit = test_kit();
  jiwear::Calculator shared(kit, kit.corner("tt"), folder.string());
  std::vector<jiwear::Query> queries{{kCell, "A", "Y", true, 300 * ps, 30 * fF, 0.5, 1e8, true},
                                     {kCell, "B", "Y", true, 300 * ps, 30 * fF, 0.5, 1e8, true},
                                     {kCell, "B", "Y", false, 60 * ps, 5 * fF, 1.0, 1e8, true},
                                     {kCell, "A", "Y", false, 60 * ps, 5 * fF, 1.0, 1e5, true},
                                     {kCell, "A", "Y", true, 300 * ps, 30 * fF, 0.5, 1e8, true}};
  for (std::size_t k = 0; k < queries.size(); ++k) {
    SCOPED_TRACE(k);
    jiwear::Calculator alone(kit, kit.corner("tt"), folder.string());
    jiwear::Answer expected = alone.answer(queries[k]);
    jiwear::Answer answer = shared.answer(queries[k]);
    std::cout << "  " << queries[k].related << " DF " << queries[k].duty << ": fresh " << answer.fresh_delay_s / ps
              << " ps, aged sigma " << answer.aged_delay_sigma_s / ps << " ps" << std::endl;
    EXPECT_EQ(answer.fresh_delay_s, expected.fresh_delay_s);
    EXPECT_EQ(answer.aged_delay_s, expected.aged_delay_s);
    EXPECT_EQ(answer.aged_slew_sigma_s, expected.aged_slew_sigma_s);
    EXPECT_EQ(answer.shifts->size(), expected.shifts->size());
    for (std::size_t d = 0; d < answer.shifts->size(); ++d)
      EXPECT_EQ((*answer.shifts)[d].mean_v, (*expected.shifts)[d].mean_v);

    // an arc that does not exist is refused, and the next query is answered as before
    EXPECT_THROW(shared.answer({kCell, "C", "Y", true, 300 * ps, 30 * fF, 0.5, 1e8, true}), std::invalid_argument);
  }
  EXPECT_NEAR(shared.answer(queries[1]).fresh_delay_s, (140.0 + 4.5 + 16.5) * ps, 1e-6 * ps);
}

TEST_F(CalculatorTest, UnknownPinOrStateIsAUsageErrorInEveryCommand) {
  write_model(model_of({state_of(100.0, 50.0, nand3_groups())}));
  std::string reference = (folder / "reference_0.5.json").string();
  auto run = [&](const std::string& arguments) {
    return jiwear::testing::run_command("cd '" + kRoot + "' && '" + JIWEAR_BINARY + "' " + arguments);
  };
  ASSERT_EQ(run("shifts --kit " + kKit + " --cell " + kCell + " --duty 0.5 --time 1e8 --json '" + reference + "'").first,
            0);

  const std::string kit = " --kit " + kKit + " --corner tt --char '" + folder.string() + "'";
  const std::string delay = "delay" + kit + " --cell " + kCell + " --output Y --edge rise --slew-ps 100 --load-ff 10 "
                            "--duty 0.5 --time 1e8";
  const std::string monte_carlo = "monte-carlo" + kit + " --samples 10 --seed 1 --duty 0.5 --time 1e8 --csv '" +
                                  (folder / "mc.csv").string() + "' --arc ";
  const std::string duty_time = "duty-time" + kit + " --cell " + kCell + " --time 1e8 --reference 0.5=" + reference +
                                " --csv '" + (folder / "dt.csv").string() + "' --arc ";
  struct Case {
    std::string arguments, expected;
  };
  for (const Case& bad : {Case{delay + " --related D", "has no arc from D to Y"},
                          Case{delay + " --related A --when 'B&C'", "is unate and takes no state"},
                          Case{"bench" + kit + " --cell " + kCell + " --related D --output Y --queries 10",
                               "has no arc from D to Y"},
                          Case{monte_carlo + kCell + ":D:Y", "has no arc D to Y"},
                          Case{monte_carlo + "'" + kCell + ":A:Y:B&C'", "states of that pin pair are no state"},
                          Case{duty_time + "A:X", "has no arc A to X"},
                          Case{duty_time + "'A:Y:B&C'", "states of that pin pair are no state"}}) {
    SCOPED_TRACE(bad.arguments);
    auto [status, text] = run(bad.arguments);
    std::cout << "  " << bad.arguments.substr(0, bad.arguments.find(' ')) << ": exit " << status << ", "
              << text.substr(0, text.find('\n')) << std::endl;
    EXPECT_EQ(status, 2);
    expect_contains(text.substr(0, text.find('\n')), bad.expected);
    EXPECT_EQ(text.find("transients"), std::string::npos);
  }
}

}  // namespace
