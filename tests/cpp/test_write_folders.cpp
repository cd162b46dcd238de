// Commands write under their own folders only
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>

#include "jiwear/committed.hpp"
#include "support.hpp"

namespace {

namespace fs = std::filesystem;
using jiwear::testing::run_command;

const std::string kRoot = JIWEAR_SOURCE_DIR;
const std::string kBinary = JIWEAR_BINARY;

// Hash of every file under the tree's build/, the compiler's own folders aside
std::map<std::string, std::string> build_hashes() {
  std::map<std::string, std::string> hashes;
  fs::path build = fs::path(kRoot) / "build";
  if (!fs::exists(build)) return hashes;
  for (auto entry = fs::recursive_directory_iterator(build); entry != fs::recursive_directory_iterator(); ++entry) {
    std::string relative = fs::relative(entry->path(), build).string();
    if (relative == "cmake" || relative == "ccache") {
      entry.disable_recursion_pending();
      continue;
    }
    if (entry->is_regular_file()) hashes[relative] = jiwear::sha256_of_file(entry->path().string());
  }
  return hashes;
}

void expect_same(const std::map<std::string, std::string>& before, const std::map<std::string, std::string>& after) {
  for (const auto& [file, hash] : after) {
    auto found = before.find(file);
    EXPECT_TRUE(found != before.end()) << "build/" << file << " was written";
    if (found != before.end()) EXPECT_EQ(found->second, hash) << "build/" << file << " changed";
  }
  for (const auto& [file, hash] : before) EXPECT_TRUE(after.count(file)) << "build/" << file << " was removed";
}

class WriteFolders : public jiwear::testing::FolderTest {
 protected:
  WriteFolders() : FolderTest("jiwear_write_folders_") {}

  // The sky130 kit copied into the test folder, its limits path made absolute and its cells read from the kit's own
  // netlists, because the unit tests run before make devices extracts them, and with its slew axis removed where a
  // characterisation must stop after its first writes
  std::string copied_kit(bool keep_axis) {
    std::ifstream in(kRoot + "/kits/sky130hd.toml");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    std::size_t at = text.find("limits = \"");
    text.insert(at + std::string("limits = \"").size(), kRoot + "/");
    std::string extracted = "extracted = \"build/extracted/{cell}.spice\"";
    at = text.find(extracted);
    if (at == std::string::npos) throw std::runtime_error("the sky130 kit file has no extracted line to replace");
    text.replace(at, extracted.size(),
                 "extracted = \"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\"");
    if (!keep_axis) text = text.substr(0, text.find("[slew_axis]"));
    std::string path = (folder / "ownkit.toml").string();
    std::ofstream(path) << text;
    return path;
  }
};

TEST_F(WriteFolders, DevicesWithItsOwnKitOutAndWorkLeavesBuildAsItWas) {
  auto before = build_hashes();
  std::string command = "cd " + kRoot + " && " + kBinary + " devices --kit " + copied_kit(true) + " --corner tt --out " +
                        (folder / "devices.json").string() + " --work " + (folder / "work").string() + " --workers 2";
  auto [status, output] = run_command(command);
  std::cout << "  devices exited " << status << std::endl;
  EXPECT_EQ(status, 0) << output;
  EXPECT_TRUE(fs::exists(folder / "devices.json"));
  EXPECT_TRUE(fs::exists(folder / "work" / "models" / "sky130hd" / "tt.lib.spice"));
  expect_same(before, build_hashes());
}

TEST_F(WriteFolders, CharacteriseWithItsOwnKitOutAndWorkLeavesBuildAsItWas) {
  // the copy has no slew axis, so the run stops once it has written its netlist and model library
  auto before = build_hashes();
  std::string command = "cd " + kRoot + " && " + kBinary + " characterise --kit " + copied_kit(false) +
                        " --corner tt --cell sky130_fd_sc_hd__inv_1 --out " + (folder / "char").string() +
                        " --work " + (folder / "work").string() + " --workers 1";
  auto [status, output] = run_command(command);
  std::cout << "  characterise exited " << status << std::endl;
  EXPECT_EQ(status, 1) << output;
  jiwear::testing::expect_contains(output, "has no [slew_axis]");
  EXPECT_TRUE(fs::exists(folder / "work" / "models" / "sky130hd" / "tt.lib.spice"));
  expect_same(before, build_hashes());
}

}  // namespace
