// Committed model and digest tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/committed.hpp"
#include "jiwear/liberty_header.hpp"

namespace {

namespace fs = std::filesystem;

using jiwear::CellResult;
using jiwear::CommittedModel;
using jiwear::DigestEntry;
using jiwear::DigestInputs;
using jiwear::testing::expect_contains;
using jiwear::testing::failure_of;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kCases = "tests/cases/committed";
const std::string kVersion = "ngspice-45 : Circuit level simulation program";
const std::string kCommand = "jiwear characterise --kit kits/committed.toml --corner typical";

std::string slurp(const fs::path& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw std::runtime_error("cannot open " + path.string());
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

void spit(const fs::path& path, const std::string& text) {
  std::ofstream file(path, std::ios::binary);
  file << text;
  if (!file) throw std::runtime_error("cannot write " + path.string());
}

// Replace the one occurrence of from
std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
  std::size_t at = text.find(from);
  if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
    throw std::runtime_error("edit target must occur exactly once: " + from);
  return text.substr(0, at) + to + text.substr(at + from.size());
}

void edit(const fs::path& path, const std::string& from, const std::string& to) {
  spit(path, replaced(slurp(path), from, to));
}

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root) throw std::runtime_error("PDK_ROOT is not set, so the kit model files cannot be found");
  return root;
}

void print_messages(const std::vector<std::string>& messages) {
  for (const auto& message : messages) std::cout << "  " << message << std::endl;
}

// Characterisation code

TEST(CommittedCode, ListedFilesExist) {
  const auto& files = jiwear::characterisation_code();
  std::cout << "  " << files.size() << " files" << std::endl;
  for (const auto& file : files) EXPECT_TRUE(fs::is_regular_file(kRoot + "/" + file)) << file << " does not exist";
}

TEST(CommittedCode, ListIsSortedAndClosedUnderIncludes) {
  const auto& files = jiwear::characterisation_code();
  EXPECT_TRUE(std::is_sorted(files.begin(), files.end()));
  EXPECT_EQ(std::adjacent_find(files.begin(), files.end()), files.end()) << "a file is listed twice";

  std::set<std::string> listed(files.begin(), files.end());
  // a jiwear header under include/, any other quoted header beside the file that includes it (src/arc/runs.hpp)
  const std::regex include("#include\\s+\"([^\"]+)\"");
  std::size_t includes = 0, private_includes = 0;
  for (const auto& file : files) {
    if (!fs::is_regular_file(kRoot + "/" + file)) {
      ADD_FAILURE() << file << " does not exist, so its includes cannot be checked";
      continue;
    }
    std::string text = slurp(kRoot + "/" + file);
    for (std::sregex_iterator match(text.begin(), text.end(), include), end; match != end; ++match) {
      std::string name = (*match)[1].str();
      bool public_header = name.rfind("jiwear/", 0) == 0;
      std::string header = public_header ? "include/" + name
                                         : (fs::path(file).parent_path() / name).lexically_normal().generic_string();
      ++(public_header ? includes : private_includes);
      EXPECT_TRUE(listed.count(header)) << file << " includes " << header << ", which is not listed";
    }
  }
  std::cout << "  " << includes << " jiwear includes and " << private_includes << " private includes, every one listed"
            << std::endl;
  EXPECT_GT(includes, 0u);
  EXPECT_GT(private_includes, 0u) << "no listed file includes src/arc/runs.hpp, so the scan no longer sees it";
}

TEST(CommittedCode, CoversTheModelFolders) {
  const auto& files = jiwear::characterisation_code();
  std::set<std::string> listed(files.begin(), files.end());
  for (const char* folder : {"src/spice", "src/netlist", "src/device"})
    for (const auto& entry : fs::directory_iterator(kRoot + "/" + folder)) {
      if (entry.path().extension() != ".cpp") continue;
      std::string file = std::string(folder) + "/" + entry.path().filename().string();
      EXPECT_TRUE(listed.count(file)) << file << " is not listed";
    }
  for (const char* file :
       {"src/arc/characterise.cpp", "src/arc/runs.hpp", "src/arc/runs.cpp", "src/arc/setup.cpp", "src/arc/sweep.cpp",
        "src/arc/assemble.cpp", "src/arc/model.cpp", "src/arc/committed.cpp", "src/kit/kit.cpp",
        "src/kit/liberty_header.cpp", "decks/arc.sp", "decks/device.sp"})
    EXPECT_TRUE(listed.count(file)) << file << " is not listed";
  EXPECT_TRUE(listed.count("src/arc/phases.cpp")) << "the phases and the zero-shift netlist writer are not listed";

  // a file that shares the characteriser's internals is part of it
  const std::regex runs_include("#include\\s+\"runs\\.hpp\"");
  std::size_t sharing = 0;
  for (const auto& entry : fs::directory_iterator(kRoot + "/src/arc")) {
    if (entry.path().extension() != ".cpp" || !std::regex_search(slurp(entry.path()), runs_include)) continue;
    ++sharing;
    std::string file = "src/arc/" + entry.path().filename().string();
    EXPECT_TRUE(listed.count(file)) << file << " includes src/arc/runs.hpp but is not listed";
  }
  EXPECT_GE(sharing, 5u) << "fewer files of src/arc share runs.hpp than the five of the characteriser";

  EXPECT_FALSE(listed.count("app/main.cpp"));
  EXPECT_FALSE(listed.count("src/arc/checks.cpp"));
  EXPECT_FALSE(listed.count("src/kit/lef.cpp"));
  EXPECT_FALSE(listed.count("src/arc/thresholds.cpp")) << "the shifts of a stress serve the libraries, not the models";
}

// Model files

TEST(CommittedModelFiles, FollowsTheSectionAndTheSpiceinit) {
  std::string models = kRoot + "/" + kCases + "/models";
  setenv("JIWEAR_COMMITTED_ROOT", (kRoot + "/" + kCases).c_str(), 1);
  std::vector<std::string> files =
      jiwear::model_files(models + "/corners.lib", "typical", models + "/spiceinit", {{"DEVICE", "device"}});
  std::vector<std::string> shown;
  for (const auto& file : files) shown.push_back(jiwear::digest_path(file, kRoot));
  for (const auto& file : shown) std::cout << "  " << file << std::endl;

  // the slow and unused sections name files that do not exist, so following them would fail
  std::string folder = kCases + "/models/";
  EXPECT_EQ(shown, (std::vector<std::string>{folder + "corners.lib", folder + "typical/parameters.spice",
                                             folder + "devices.spice", folder + "shared.lib",
                                             folder + "shared/common.spice", folder + "spiceinit",
                                             folder + "osdi/device.osdi"}));
}

class CommittedModelFileErrors : public jiwear::testing::FolderTest {
 protected:
  CommittedModelFileErrors() : FolderTest("committed_model_files_") {}
  void SetUp() override {
    FolderTest::SetUp();
    fs::copy(kRoot + "/" + kCases + "/models", folder / "models", fs::copy_options::recursive);
    setenv("JIWEAR_COMMITTED_ROOT", folder.c_str(), 1);
  }
  std::string walk() {
    return failure_of([&] {
      jiwear::model_files((folder / "models/corners.lib").string(), "typical", (folder / "models/spiceinit").string(),
                          {{"DEVICE", "device"}});
    });
  }
};

TEST_F(CommittedModelFileErrors, MissingIncludeIsNamed) {
  edit(folder / "models/typical/parameters.spice", ".include ../devices.spice", ".include ../absent.spice");
  std::string message = walk();
  std::cout << "  " << message << std::endl;
  expect_contains(message, (folder / "models/absent.spice").string());
  expect_contains(message, "parameters.spice line 3");
}

TEST_F(CommittedModelFileErrors, MissingSectionIsNamed) {
  edit(folder / "models/corners.lib", ".lib \"shared.lib\" common", ".lib \"shared.lib\" rare");
  std::string message = walk();
  std::cout << "  " << message << std::endl;
  expect_contains(message, "shared.lib has no section rare");
}

TEST_F(CommittedModelFileErrors, UnreadIncludeLineFails) {
  edit(folder / "models/typical/parameters.spice", ".include ../devices.spice", ".include ../devices.spice $ devices");
  std::string message = walk();
  std::cout << "  " << message << std::endl;
  expect_contains(message, "parameters.spice line 3: unread .include line");
}

TEST_F(CommittedModelFileErrors, MissingOsdiFileIsNamed) {
  fs::remove(folder / "models/osdi/device.osdi");
  std::string message = walk();
  std::cout << "  " << message << std::endl;
  expect_contains(message, (folder / "models/osdi/device.osdi").string());
  expect_contains(message, "spiceinit line 4");
}

TEST_F(CommittedModelFileErrors, UnsetVariableFails) {
  std::string message = failure_of([&] {
    jiwear::model_files((folder / "models/corners.lib").string(), "typical", (folder / "models/spiceinit").string(), {});
  });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "environment variable not set: $DEVICE");
}

TEST_F(CommittedModelFileErrors, RelativeOsdiPathFails) {
  edit(folder / "models/spiceinit", "'$JIWEAR_COMMITTED_ROOT/models/osdi/$DEVICE.osdi'", "osdi/device.osdi");
  std::string message = walk();
  std::cout << "  " << message << std::endl;
  expect_contains(message, "osdi/device.osdi is not an absolute path");
}

void expect_kit_files(const std::string& kit_file, const std::vector<std::string>& expected) {
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/" + kit_file, kRoot);
  const jiwear::CornerConfig& corner = kit.corners.front();
  std::vector<std::string> files =
      jiwear::model_files(kit.models, kit.process(corner).section, kit.spiceinit, kit.environment);
  std::set<std::string> shown;
  for (const auto& file : files) {
    std::string path = jiwear::digest_path(file, kRoot);
    EXPECT_EQ(path.rfind("$PDK_ROOT/", 0), 0u) << path;
    shown.insert(path);
  }
  std::cout << "  " << kit.name << " " << corner.name << ": " << files.size() << " model files" << std::endl;
  EXPECT_EQ(jiwear::digest_path(files.front(), kRoot), jiwear::digest_path(kit.models, kRoot));
  for (const auto& file : expected) EXPECT_TRUE(shown.count(file)) << file << " is not among the model files";
}

TEST(CommittedModelFiles, Sky130hdKit) {
  pdk_root();
  expect_kit_files("kits/sky130hd.toml", {"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
                                          "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice",
                                          "$PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice",
                                          "$PDK_ROOT/sky130A/libs.tech/combined/corners/all.spice",
                                          "$PDK_ROOT/sky130A/libs.tech/combined/spinit"});
}

TEST(CommittedModelFiles, Sg13g2Kit) {
  pdk_root();
  std::string models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/";
  expect_kit_files("kits/sg13g2.toml", {models + "models/cornerMOSlv.lib", models + "models/sg13g2_moslv_mod.lib",
                                        models + "models/sg13g2_moslv_parm.lib", models + ".spiceinit",
                                        models + "osdi/psp103.osdi", models + "osdi/psp103_nqs.osdi",
                                        models + "osdi/r3_cmc.osdi", models + "osdi/mosvar.osdi"});
}

TEST(CommittedModelFiles, PathsUnderPdkRoot) {
  std::string root = pdk_root();
  EXPECT_EQ(jiwear::digest_path(root + "/sky130A/x/../y.spice", kRoot), "$PDK_ROOT/sky130A/y.spice");
  EXPECT_EQ(jiwear::digest_path(kRoot + "/kits/sky130hd.toml", kRoot), "kits/sky130hd.toml");
  EXPECT_EQ(jiwear::digest_path("/nowhere/else.toml", kRoot), "/nowhere/else.toml");
}

TEST(CommittedModelFiles, NgspiceVersionLine) {
  std::string version = jiwear::ngspice_version();
  std::cout << "  " << version << std::endl;
  EXPECT_EQ(version.rfind("ngspice-", 0), 0u);
}

// Digest differences, from copies of the test kit's inputs in a root of the test's own

class CommittedDigest : public jiwear::testing::FolderTest {
 protected:
  CommittedDigest() : FolderTest("committed_digest_") {}
  void SetUp() override {
    FolderTest::SetUp();
    cases = folder / kCases;
    fs::create_directories(cases.parent_path());
    fs::copy(kRoot + "/" + kCases, cases, fs::copy_options::recursive);
    for (const auto& file : code) {
      fs::create_directories((folder / file).parent_path());
      fs::copy_file(kRoot + "/" + file, folder / file);
    }
    setenv("JIWEAR_COMMITTED_ROOT", cases.c_str(), 1);
    stored = jiwear::digest_of(inputs());
  }

  DigestInputs inputs() const {
    DigestInputs inputs;
    inputs.root = folder.string();
    inputs.code = code;
    inputs.kit_file = (cases / "kit.toml").string();
    inputs.limits_file = (cases / "limits.toml").string();
    inputs.model_files = jiwear::model_files((cases / "models/corners.lib").string(), "typical",
                                             (cases / "models/spiceinit").string(), {{"DEVICE", "device"}});
    inputs.netlist = (cases / "cells/test_inv.spice").string();
    inputs.header = (cases / "header.lib").string();
    inputs.ngspice_version = kVersion;
    return inputs;
  }

  std::vector<std::string> differences() const {
    std::vector<std::string> messages = jiwear::digest_differences(model, stored, jiwear::digest_of(inputs()));
    print_messages(messages);
    return messages;
  }

  // After one edit, exactly one message, naming the model, the input and the file
  void expect_one_change(const std::string& input, const std::string& file) const {
    std::vector<std::string> messages = differences();
    ASSERT_EQ(messages.size(), 1u);
    expect_contains(messages[0], model);
    expect_contains(messages[0], input + " input " + file);
    expect_contains(messages[0], "has changed");
  }

  const std::vector<std::string> code{"decks/arc.sp", "src/arc/model.cpp"};
  const std::string model = "char/committed/typical/test_inv.json";
  fs::path cases;
  std::vector<DigestEntry> stored;
};

TEST_F(CommittedDigest, EntriesInOrder) {
  std::vector<std::string> kinds;
  for (const auto& entry : stored) {
    std::cout << "  " << entry.input << " " << entry.file << " " << entry.sha256 << std::endl;
    if (kinds.empty() || kinds.back() != entry.input) kinds.push_back(entry.input);
  }
  EXPECT_EQ(kinds, (std::vector<std::string>{"code", "kit", "limits", "models", "netlist", "header", "ngspice"}));
  ASSERT_EQ(stored.size(), 14u);
  EXPECT_EQ(stored[2].file, kCases + "/kit.toml");
  EXPECT_EQ(stored[3].file, kCases + "/limits.toml");
  EXPECT_EQ(stored[11].file, kCases + "/cells/test_inv.spice");
  EXPECT_EQ(stored[12].file, kCases + "/header.lib");
  EXPECT_EQ(stored[13].sha256, kVersion);
  EXPECT_EQ(stored[11].sha256, jiwear::sha256_of_file((cases / "cells/test_inv.spice").string()));
  EXPECT_EQ(jiwear::sha256_of_text("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
}

TEST_F(CommittedDigest, EqualInputsGiveNoMessage) { EXPECT_TRUE(differences().empty()); }

TEST_F(CommittedDigest, ChangedKitFile) {
  edit(cases / "kit.toml", "name = \"committed\"", "name = \"committed_other\"");
  expect_one_change("kit", kCases + "/kit.toml");
}

TEST_F(CommittedDigest, ChangedLimitsFile) {
  edit(cases / "limits.toml", "vdd = 1.8", "vdd = 1.75");
  expect_one_change("limits", kCases + "/limits.toml");
}

TEST_F(CommittedDigest, ChangedNetlist) {
  edit(cases / "cells/test_inv.spice", "w=0.65", "w=0.7");
  expect_one_change("netlist", kCases + "/cells/test_inv.spice");
}

TEST_F(CommittedDigest, ChangedHeader) {
  edit(cases / "header.lib", "nom_voltage : 1.8;", "nom_voltage : 1.75;");
  expect_one_change("header", kCases + "/header.lib");
}

TEST_F(CommittedDigest, ChangedCodeFile) {
  std::ofstream(folder / "src/arc/model.cpp", std::ios::app) << "\n";
  expect_one_change("code", "src/arc/model.cpp");
}

TEST_F(CommittedDigest, ChangedModelFile) {
  edit(cases / "models/devices.spice", "vto=0.4", "vto=0.41");
  expect_one_change("models", kCases + "/models/devices.spice");
}

TEST_F(CommittedDigest, ChangedOsdiFile) {
  std::ofstream(cases / "models/osdi/device.osdi", std::ios::app) << "rebuilt\n";
  expect_one_change("models", kCases + "/models/osdi/device.osdi");
}

TEST_F(CommittedDigest, ChangedNgspiceVersion) {
  std::vector<DigestEntry> current = stored;
  current.back().sha256 = "ngspice-46 : Circuit level simulation program";
  std::vector<std::string> messages = jiwear::digest_differences(model, stored, current);
  print_messages(messages);
  ASSERT_EQ(messages.size(), 1u);
  expect_contains(messages[0], model);
  expect_contains(messages[0], "ngspice input ngspice -v has changed");
  expect_contains(messages[0], "ngspice-45");
  expect_contains(messages[0], "ngspice-46");
}

TEST_F(CommittedDigest, EntryOnlyStored) {
  std::vector<DigestEntry> old = stored;
  old.insert(old.begin() + 1, {"code", "src/arc/retired.cpp", std::string(64, 'a')});
  std::vector<std::string> messages = jiwear::digest_differences(model, old, jiwear::digest_of(inputs()));
  print_messages(messages);
  ASSERT_EQ(messages.size(), 1u);
  expect_contains(messages[0], model);
  expect_contains(messages[0], "code input src/arc/retired.cpp is in the stored digest but is no longer an input");
}

TEST_F(CommittedDigest, EntryOnlyCurrent) {
  std::vector<DigestEntry> old = stored;
  old.erase(old.begin() + 11);
  std::vector<std::string> messages = jiwear::digest_differences(model, old, jiwear::digest_of(inputs()));
  print_messages(messages);
  ASSERT_EQ(messages.size(), 1u);
  expect_contains(messages[0], model);
  expect_contains(messages[0], "netlist input " + kCases + "/cells/test_inv.spice is missing from the stored digest");
}

TEST_F(CommittedDigest, CheckNamesEveryDifference) {
  edit(cases / "kit.toml", "name = \"committed\"", "name = \"committed_other\"");
  edit(cases / "cells/test_inv.spice", "w=0.65", "w=0.7");
  jiwear::check_digest(model, stored, stored);
  std::string message = failure_of([&] { jiwear::check_digest(model, stored, jiwear::digest_of(inputs())); });
  std::cout << message << std::endl;
  expect_contains(message, "2 inputs of " + model + " differ");
  expect_contains(message, "kit input " + kCases + "/kit.toml has changed");
  expect_contains(message, "netlist input " + kCases + "/cells/test_inv.spice has changed");
}

TEST_F(CommittedDigest, MissingInputIsNamed) {
  fs::remove(cases / "cells/test_inv.spice");
  std::string message = failure_of([&] { jiwear::digest_of(inputs()); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "netlist input " + (cases / "cells/test_inv.spice").string() + " does not exist");
}

TEST_F(CommittedDigest, HeaderAfterTheFirstCellIsNotDigested) {
  jiwear::read_liberty_header((cases / "header.lib").string());
  edit(cases / "header.lib", "area : 3.75;", "area : 4;");
  edit(cases / "header.lib", "cell (test_buf) {", "cell (test_buf_2) {");
  EXPECT_TRUE(differences().empty());
  std::string text = jiwear::liberty_header_text((cases / "header.lib").string());
  EXPECT_EQ(text.substr(text.size() - 3), "\n  ");
  expect_contains(text, "index_2 (\"0.001, 0.01\");\n  }\n");
}

TEST_F(CommittedDigest, HeaderBeforeTheFirstCellIsDigested) {
  // the attribute lies after a comment that names a cell group, which must not end the header
  edit(cases / "header.lib", "default_max_transition : 1.5;", "default_max_transition : 1.25;");
  expect_one_change("header", kCases + "/header.lib");
}

// The whole digest of the test kit, with the repository as root

TEST(CommittedModelDigest, TestKit) {
  setenv("JIWEAR_COMMITTED_ROOT", (kRoot + "/" + kCases).c_str(), 1);
  jiwear::Kit kit = jiwear::read_kit(kRoot + "/" + kCases + "/kit.toml", kRoot);
  std::vector<DigestEntry> digest =
      jiwear::model_digest(kit, kRoot + "/" + kCases + "/kit.toml", kit.corner("typical"), "test_inv");
  std::size_t code = jiwear::characterisation_code().size();
  ASSERT_EQ(digest.size(), code + 12);
  for (std::size_t i = 0; i < code; ++i) EXPECT_EQ(digest[i].file, jiwear::characterisation_code()[i]);
  EXPECT_EQ(digest[code].file, kCases + "/kit.toml");
  EXPECT_EQ(digest[code + 1].file, kCases + "/limits.toml");
  EXPECT_EQ(digest[code + 2].file, kCases + "/models/corners.lib");
  EXPECT_EQ(digest[code + 8].file, kCases + "/models/osdi/device.osdi");
  EXPECT_EQ(digest[code + 9].file, kCases + "/cells/test_inv.spice");
  EXPECT_EQ(digest[code + 10].input, "header");
  EXPECT_EQ(digest.back().sha256, jiwear::ngspice_version());
  std::cout << "  " << digest.size() << " entries" << std::endl;
}

// Committed files

jiwear::Table table_of(double base, std::size_t rows, std::size_t columns) {
  jiwear::Table table(rows, std::vector<double>(columns));
  for (std::size_t i = 0; i < rows; ++i)
    for (std::size_t j = 0; j < columns; ++j) table[i][j] = base * (1.0 + 0.123456789 * i + 0.0345678912 * j);
  return table;
}

std::array<jiwear::Table, jiwear::quantity_count> tables_of(double base, std::size_t rows, std::size_t columns) {
  return {table_of(base, rows, columns), table_of(base * 0.75, rows, columns), table_of(base * 1.1, rows, columns),
          table_of(base * 0.6, rows, columns)};
}

// An inverter on 3 slews and 2 loads, with numbers of more than six digits
CellResult small_model() {
  CellResult model;
  model.cell = "test_inv";
  model.corner = "typical";
  model.vdd = 1.8;
  model.slews_s = {1.234567891e-11, 1e-10, 5.0000001e-10};
  model.loads_f = {5e-16, 1.0123456789e-14};
  model.sensitivity_slews = {0, 2};
  model.sensitivity_loads = {0, 1};
  jiwear::GroupInfo nmos{"X0", jiwear::DeviceType::nmos, "A", {"X0"}, {650.0}, "test_nmos", 150.0, 650.0, 0.412345678};
  jiwear::GroupInfo pmos{"X1", jiwear::DeviceType::pmos, "A", {"X1"}, {1000.0}, "test_pmos", 150.0, 1000.0, 0.45};
  model.groups = {nmos, pmos};

  jiwear::StateTables state;
  state.positive = false;
  state.fresh = tables_of(2.0123456789e-11, 3, 2);
  jiwear::Sensitivity response;
  response.linear = tables_of(1.3e-10, 3, 2);
  response.quadratic = tables_of(4.56789012e-10, 2, 2);
  jiwear::Sensitivity none;
  none.zero = true;
  state.groups = {response, none};
  state.couplings = {{0, 1, tables_of(-7.654321e-10, 2, 2)}};

  jiwear::ArcResult arc;
  arc.related = "A";
  arc.output = "Y";
  arc.sense = "negative_unate";
  arc.states = {state};
  arc.rise = {state.fresh[jiwear::delay_rise], state.fresh[jiwear::transition_rise]};
  arc.fall = {state.fresh[jiwear::delay_fall], state.fresh[jiwear::transition_fall]};
  model.arcs = {arc};

  model.capacitance = {{"A", {1.5123456e-15, 1.4e-15}}};
  model.functions = {{"Y", "!A"}};
  model.worst_between_points_pct = 1.23456789;
  model.worst_between_points_ps = 0.333333333;
  model.worst_between_points_of_bound = 0.4;
  model.worst_between_points_at = "A cell_rise at 10 ps, 5 fF";
  model.transients = 120;
  model.iterations = 4567;
  model.time_step_points = {{1.234567891e-11, 5e-16}, {5.0000001e-10, 1.0123456789e-14}};
  model.time_step_trials = {{jiwear::TimeStep{5e-12}, 0.123456789e-12, "A cell_fall at 10 ps, 5 fF", 3456}};
  model.settle_loads_f = {5e-16, 2e-15};
  model.settle_transitions_s = {1.1111111e-11, 2.2222222e-11};
  return model;
}

std::vector<DigestEntry> small_digest() {
  return {{"code", "decks/arc.sp", jiwear::sha256_of_text("deck")},
          {"kit", kCases + "/kit.toml", jiwear::sha256_of_text("kit")},
          {"ngspice", "ngspice -v", kVersion}};
}

class CommittedFile : public jiwear::testing::FolderTest {
 protected:
  CommittedFile() : FolderTest("committed_file_") {}
  std::string path(const std::string& name = "test_inv.json") const { return (folder / name).string(); }

  // The failure of reading the committed test model after one edit of its text. The edited text gets its own
  // SHA-256 again unless told not to, so that the check that the edit aims at is the one that meets it.
  std::string refusal(const std::string& from, const std::string& to, bool sealed = true,
                      const std::string& name = "test_inv.json") const {
    std::string text = replaced(slurp(kRoot + "/" + kCases + "/test_inv.json"), from, to);
    spit(path(name), sealed ? resealed(text) : text);
    std::string message = failure_of([&] { jiwear::read_committed_model(path(name)); });
    std::cout << "  " << message << std::endl;
    expect_contains(message, path(name));
    return message;
  }

  // The text with its second line holding the SHA-256 of the rest
  static std::string resealed(const std::string& text) {
    std::size_t first = text.find('\n');
    std::size_t second = text.find('\n', first + 1);
    return text.substr(0, first + 1) + " \"sha256\": \"" + jiwear::committed_self_digest(text) + "\",\n" +
           text.substr(second + 1);
  }
};

TEST_F(CommittedFile, SixDigitsAndGeneratedLine) {
  jiwear::write_committed_model(path(), small_model(), small_digest(), kCommand);
  std::string text = slurp(path());
  std::cout << "  " << text.size() << " bytes" << std::endl;
  EXPECT_EQ(text.substr(0, text.find('\n')),
            "{\"generated\": \"Generated by make characterise (" + kCommand + "); do not edit.\",");

  CommittedModel back = jiwear::read_committed_model(path());
  EXPECT_EQ(back.command, kCommand);
  EXPECT_EQ(back.generated, "Generated by make characterise (" + kCommand + "); do not edit.");
  EXPECT_EQ(back.model.slews_s, (std::vector<double>{1.23457e-11, 1e-10, 5e-10}));
  EXPECT_EQ(back.model.loads_f, (std::vector<double>{5e-16, 1.01235e-14}));
  EXPECT_EQ(back.model.groups[0].vth_v, 0.412346);
  EXPECT_EQ(back.model.arcs[0].states[0].fresh[jiwear::delay_rise][0][0], 2.01235e-11);
  EXPECT_EQ(back.model.time_step_trials[0].worst_s, 0.123457e-12);
  EXPECT_EQ(back.model.iterations, 4567);
  EXPECT_TRUE(back.model.arcs[0].states[0].groups[1].zero);
  EXPECT_EQ(back.digest.size(), 3u);
  EXPECT_EQ(back.digest[2].sha256, kVersion);
  expect_contains(text, "1.23457e-11");
  EXPECT_EQ(text.find("1.234567891e-11"), std::string::npos);

  // every number of the model at six significant digits or fewer
  std::string model = text.substr(text.find("\"model\""));
  const std::regex number("-?[0-9]+(\\.[0-9]+)?([eE][-+]?[0-9]+)?");
  std::size_t numbers = 0;
  for (std::sregex_iterator match(model.begin(), model.end(), number), end; match != end; ++match) {
    std::string mantissa = (*match)[0].str();
    mantissa = mantissa.substr(0, mantissa.find_first_of("eE"));
    std::string digits;
    for (char c : mantissa)
      if (c >= '0' && c <= '9') digits += c;
    digits.erase(0, digits.find_first_not_of('0'));
    ++numbers;
    EXPECT_LE(digits.size(), 6u) << (*match)[0].str();
  }
  std::cout << "  " << numbers << " numbers" << std::endl;
}

TEST_F(CommittedFile, SameInputsSameBytes) {
  jiwear::write_committed_model(path("first.json"), small_model(), small_digest(), kCommand);
  jiwear::write_committed_model(path("second.json"), small_model(), small_digest(), kCommand);
  EXPECT_EQ(slurp(path("first.json")), slurp(path("second.json")));

  // a row a line
  expect_contains(slurp(path("first.json")), "\n        [2.01235e-11, 2.08191e-11],\n");
}

TEST_F(CommittedFile, WriterRefusesWhatReadingWould) {
  CellResult short_table = small_model();
  short_table.arcs[0].rise.delay_s.pop_back();
  std::string message =
      failure_of([&] { jiwear::write_committed_model(path(), short_table, small_digest(), kCommand); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, path() + ": test_inv model: /model/arcs/0/liberty/cell_rise has 2 rows for 3 slews");

  CellResult not_finite = small_model();
  not_finite.worst_between_points_ps = std::nan("");
  message = failure_of([&] { jiwear::write_committed_model(path(), not_finite, small_digest(), kCommand); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "test_inv model: /model/worst_between_points_ps is not a finite number");

  std::vector<DigestEntry> digest = small_digest();
  digest[0].sha256 = "not a digest";
  message = failure_of([&] { jiwear::write_committed_model(path(), small_model(), digest, kCommand); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, "digest entry 0 (code decks/arc.sp) holds no SHA-256");
  EXPECT_FALSE(fs::exists(path()));
}

TEST_F(CommittedFile, RewriteIsByteIdentical) {
  std::string committed = kRoot + "/" + kCases + "/test_inv.json";
  CommittedModel model = jiwear::read_committed_model(committed);
  jiwear::write_committed_model(path(), model.model, model.digest, model.command);
  EXPECT_EQ(slurp(path()), slurp(committed));

  // and once more from the rewrite
  CommittedModel again = jiwear::read_committed_model(path());
  jiwear::write_committed_model(path("again.json"), again.model, again.digest, again.command);
  EXPECT_EQ(slurp(path("again.json")), slurp(committed));
  jiwear::testing::expect_same_result(model.model, again.model);
}

TEST_F(CommittedFile, MissingTableFails) {
  std::string message = refusal("\"fresh\": {\n       \"cell_fall\": [", "\"fresh\": {\n       \"other\": [");
  expect_contains(message, "/model/arcs/0/states/0/fresh/cell_fall is missing");
}

TEST_F(CommittedFile, ShortRowFails) {
  std::string message = refusal("[1.43e-10, 1.47943e-10],", "[1.43e-10],");
  expect_contains(message, "/model/arcs/0/states/0/groups/0/linear/cell_fall/0 has 1 values for 2 loads");
}

TEST_F(CommittedFile, MissingRowFails) {
  std::string message = refusal("          [-8.41975e-10, -8.71081e-10],\n", "");
  expect_contains(message, "/model/arcs/0/states/0/couplings/0/product/cell_fall has 1 rows for 2 sensitivity slews");
}

TEST_F(CommittedFile, NonNumberFails) {
  std::string message = refusal("\n        [2.01235e-11, 2.08191e-11],", "\n        [2.01235e-11, \"2.08191e-11\"],");
  expect_contains(message, "/model/arcs/0/states/0/fresh/cell_rise/0/1 is not a number");
}

TEST_F(CommittedFile, SevenDigitsFail) {
  std::string message = refusal("\"vdd_v\": 1.8,", "\"vdd_v\": 1.800001,");
  expect_contains(message, "/model/vdd_v value 1.800001 has more than six significant digits");
}

TEST_F(CommittedFile, FractionalIndexFails) {
  std::string message = refusal("\"sensitivity_slews\": [0, 2]", "\"sensitivity_slews\": [0, 2.0]");
  expect_contains(message, "/model/sensitivity_slews/1 is not an index");
}

TEST_F(CommittedFile, MissingDigestFails) {
  std::string text = slurp(kRoot + "/" + kCases + "/test_inv.json");
  std::size_t from = text.find(" \"digest\"");
  std::size_t to = text.find(" \"model\"");
  spit(path(), resealed(text.substr(0, from) + text.substr(to)));
  std::string message = failure_of([&] { jiwear::read_committed_model(path()); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, path() + " has no digest");
}

TEST_F(CommittedFile, GarbledDigestFails) {
  std::string message = refusal("\"input\": \"kit\"", "\"input\": \"kits\"");
  expect_contains(message, "digest entry 1 has the unknown input 'kits'");
}

TEST_F(CommittedFile, MissingFileFails) {
  std::string message = failure_of([&] { jiwear::read_committed_model(path("absent.json")); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, path("absent.json") + " does not exist");
}

TEST_F(CommittedFile, NotJsonFails) {
  std::string message = refusal("\n \"model\": {", "\n \"model\": {{", false);
  expect_contains(message, path() + " is not JSON");
}

TEST_F(CommittedFile, FirstLineNotGeneratedFails) {
  std::string message = refusal("{\"generated\": \"Generated by make characterise (",
                                "{\"generated\": \"Written by hand (", false);
  expect_contains(message, "the first line does not state that make characterise generated the file");
}

TEST_F(CommittedFile, StatementOffTheFirstLineFails) {
  std::string message = refusal("{\"generated\": ", "{\n\"generated\": ", false);
  expect_contains(message, "the first line does not state that make characterise generated the file");
}

// The model's own numbers

TEST_F(CommittedFile, ChangedValueFails) {
  std::string message = refusal("[1.43e-10, 1.47943e-10],", "[1.43e-10, 9.99999e-10],", false);
  expect_contains(message, "where the file holds 74e285fb0a79; it was changed after make characterise wrote it");
}

TEST_F(CommittedFile, ChangedValueWithItsDigestResealedIsRead) {
  spit(path(), resealed(replaced(slurp(kRoot + "/" + kCases + "/test_inv.json"), "[1.43e-10, 1.47943e-10],",
                                 "[1.43e-10, 9.99999e-10],")));
  CommittedModel model = jiwear::read_committed_model(path());
  EXPECT_EQ(model.model.arcs[0].states[0].groups[0].linear[jiwear::delay_fall][0][1], 9.99999e-10);
}

TEST_F(CommittedFile, MissingSelfDigestFails) {
  std::string text = slurp(kRoot + "/" + kCases + "/test_inv.json");
  std::size_t first = text.find('\n');
  spit(path(), text.substr(0, first + 1) + text.substr(text.find('\n', first + 1) + 1));
  std::string message = failure_of([&] { jiwear::read_committed_model(path()); });
  std::cout << "  " << message << std::endl;
  expect_contains(message, path() + ": the second line does not hold the SHA-256 of the file's text");
}

TEST_F(CommittedFile, DuplicateTableKeyFails) {
  std::string message = refusal("\"fresh\": {\n       \"cell_fall\": [",
                                "\"fresh\": {\n       \"cell_fall\": [[1e-10, 1e-10], [1e-10, 1e-10], [1e-10, 1e-10]],"
                                "\n       \"cell_fall\": [");
  expect_contains(message, "the parsed model prints differently at line");
  expect_contains(message, "a key is repeated, out of order or not read");
}

TEST_F(CommittedFile, TableUnderZeroGroupFails) {
  std::string message = refusal("       {\"zero\": true}",
                                "       {\"spread\": {\"cell_fall\": [[1e-10]]}, \"zero\": true}");
  expect_contains(message, "the parsed model prints differently at line");
}

TEST_F(CommittedFile, CellOtherThanItsFileNameFails) {
  std::string message = refusal("\"vdd_v\": 1.8,", "\"vdd_v\": 1.8,", true, "other_inv.json");
  expect_contains(message, path("other_inv.json") + " holds the model of test_inv, not of other_inv");
}

TEST_F(CommittedFile, WrittenModelHoldsItsOwnDigest) {
  jiwear::write_committed_model(path(), small_model(), small_digest(), kCommand);
  std::string text = slurp(path());
  std::size_t first = text.find('\n');
  std::string second = text.substr(first + 1, text.find('\n', first + 1) - first - 1);
  std::cout << "  " << second << std::endl;
  EXPECT_EQ(second, " \"sha256\": \"" + jiwear::committed_self_digest(text) + "\",");
  EXPECT_EQ(jiwear::committed_self_digest(text), jiwear::sha256_of_text(text.substr(0, first + 1) +
                                                                        text.substr(text.find('\n', first + 1) + 1)));
}

// Reading a committed model against the current inputs, in a root of the test's own

TEST_F(CommittedFile, CurrentModelAgainstItsInputs) {
  fs::path cases = folder / kCases;
  fs::create_directories(cases.parent_path());
  fs::copy(kRoot + "/" + kCases, cases, fs::copy_options::recursive);
  for (const auto& file : jiwear::characterisation_code()) {
    fs::create_directories((folder / file).parent_path());
    fs::copy_file(kRoot + "/" + file, folder / file);
  }
  setenv("JIWEAR_COMMITTED_ROOT", cases.c_str(), 1);
  std::string kit_file = (cases / "kit.toml").string();
  jiwear::Kit kit = jiwear::read_kit(kit_file, folder.string());
  const jiwear::CornerConfig& corner = kit.corner("typical");

  // a model made from the current inputs is read
  std::string model_path = jiwear::committed_model_path(kit, corner, "test_inv");
  EXPECT_EQ(model_path, (folder / "char/committed/typical/test_inv.json").string());
  jiwear::write_committed_model(model_path, small_model(), jiwear::model_digest(kit, kit_file, corner, "test_inv"),
                                kCommand);
  CommittedModel model = jiwear::read_current_model(kit, kit_file, corner, "test_inv");
  EXPECT_EQ(model.model.cell, "test_inv");

  // an edited netlist refuses it
  edit(cases / "cells/test_inv.spice", "w=0.65", "w=0.7");
  std::string message = failure_of([&] { jiwear::read_current_model(kit, kit_file, corner, "test_inv"); });
  std::cout << message << std::endl;
  expect_contains(message, model_path + ": netlist input " + kCases + "/cells/test_inv.spice has changed");
}

}  // namespace
