// Section-only model libraries
#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <unistd.h>

#include "jiwear/kit.hpp"
#include "jiwear/spice.hpp"

namespace fs = std::filesystem;

namespace jiwear {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::vector<std::string> words_of(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> words;
  for (std::string word; in >> word;) words.push_back(word);
  return words;
}

// A path of an .include or .lib line, made absolute against the library's folder
std::string absolute_path(const std::string& word, const fs::path& folder) {
  std::string path = word;
  bool quoted = path.size() >= 2 && (path.front() == '"' || path.front() == '\'') && path.back() == path.front();
  if (quoted) path = path.substr(1, path.size() - 2);
  if (!path.empty() && path.front() != '/') path = (folder / path).lexically_normal().string();
  return "\"" + path + "\"";
}

}  // namespace

std::string section_library_text(const std::string& library_path, const std::string& section) {
  std::string text = spice::read_text(library_path);
  fs::path folder = fs::absolute(library_path).parent_path();
  std::istringstream lines(text);
  std::ostringstream out;
  out << "* Written by jiwear from " << library_path << ": section " << section
      << " only, with absolute include paths\n";

  // copy the section, rewriting the paths that it includes
  std::string line;
  bool inside = false, found = false, closed = false;
  long number = 0, opened_at = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::vector<std::string> words = words_of(line);
    std::string keyword = words.empty() ? "" : lower(words[0]);
    if (!inside) {
      if (keyword == ".lib" && words.size() == 2 && lower(words[1]) == lower(section)) {
        if (found)
          throw std::runtime_error(library_path + ": section " + section + " is opened again at line " +
                                   std::to_string(number));
        inside = found = true;
        opened_at = number;
        out << ".lib " << section << "\n";
      }
      continue;
    }
    if (keyword == ".endl") {
      inside = false;
      closed = true;
      out << ".endl " << section << "\n";
      continue;
    }
    if (keyword == ".lib" && words.size() == 2)
      throw std::runtime_error(library_path + ": section " + section + " holds another section at line " +
                               std::to_string(number));
    if ((keyword == ".include" || keyword == ".inc") && words.size() == 2) {
      out << words[0] << " " << absolute_path(words[1], folder) << "\n";
    } else if (keyword == ".lib" && words.size() == 3) {
      out << words[0] << " " << absolute_path(words[1], folder) << " " << words[2] << "\n";
    } else if (keyword == ".include" || keyword == ".inc" || keyword == ".lib") {
      throw std::runtime_error(library_path + ": unread " + words[0] + " line " + std::to_string(number) + ": " + line);
    } else {
      out << line << "\n";
    }
  }
  if (!found) throw std::runtime_error(library_path + " has no section " + section);
  if (!closed)
    throw std::runtime_error(library_path + ": section " + section + " opened at line " + std::to_string(opened_at) +
                             " has no .endl");
  return out.str();
}

std::string section_library(const Kit& kit, const CornerConfig& corner, const std::string& work_folder) {
  const std::string& section = kit.process(corner).section;
  fs::path folder = fs::path(work_folder) / "models" / kit.name;
  fs::path path = folder / (section + ".lib.spice");
  std::string text = section_library_text(kit.models, section);

  // write beside and rename, so that a deck never reads a half-written file
  fs::create_directories(folder);
  fs::path partial = folder / (section + ".lib.spice." + std::to_string(::getpid()));
  {
    std::ofstream file(partial);
    file << text;
    if (!file) throw std::runtime_error("cannot write " + partial.string());
  }
  fs::rename(partial, path);
  return fs::absolute(path).string();
}

}  // namespace jiwear
