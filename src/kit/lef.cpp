// LEF cell area
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jiwear/liberty_header.hpp"

namespace jiwear {

namespace {

struct Word {
  std::string text;
  int line;
};

// Split into words, dropping '#' comments
std::vector<Word> lef_words(std::istream& stream) {
  std::vector<Word> words;
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    std::size_t quote = raw.find('"');
    std::size_t hash = raw.find('#');
    if (hash != std::string::npos && (quote == std::string::npos || hash < quote)) raw.resize(hash);
    for (std::size_t at = raw.find(';'); at != std::string::npos; at = raw.find(';', at + 3)) raw.replace(at, 1, " ; ");
    std::istringstream line(raw);
    std::string word;
    while (line >> word) words.push_back({word, number});
  }
  return words;
}

double size_value(const std::vector<Word>& words, std::size_t at, const std::string& where) {
  if (at >= words.size()) throw std::runtime_error(where + ": SIZE cut short by the end of file");
  const std::string& text = words[at].text;
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value) || value <= 0.0) {
    throw std::runtime_error(where + ":" + std::to_string(words[at].line) + ": SIZE holds '" + text +
                             "', not a positive number");
  }
  return value;
}

}  // namespace

double lef_cell_area(const std::string& lef_path, const std::string& cell) {
  std::ifstream file(lef_path);
  if (!file) throw std::runtime_error("cannot open LEF file " + lef_path);
  std::vector<Word> words = lef_words(file);

  int macros = 0;
  double area = 0.0;
  for (std::size_t i = 0; i < words.size(); ++i) {
    // Skip property definitions, whose entries also begin with MACRO
    if (words[i].text == "PROPERTYDEFINITIONS") {
      while (i + 1 < words.size() && !(words[i].text == "END" && words[i + 1].text == "PROPERTYDEFINITIONS")) ++i;
      ++i;
      continue;
    }
    if (words[i].text != "MACRO" || i + 1 >= words.size() || words[i + 1].text != cell) continue;

    std::string where = lef_path + ":" + std::to_string(words[i].line) + ": MACRO " + cell;
    if (++macros > 1) throw std::runtime_error(where + " defined a second time");

    // Find SIZE x BY y before END of the macro
    bool closed = false;
    bool sized = false;
    for (i += 2; i < words.size(); ++i) {
      if (words[i].text == "END" && i + 1 < words.size() && words[i + 1].text == cell) {
        closed = true;
        break;
      }
      if (words[i].text != "SIZE") continue;
      if (sized) throw std::runtime_error(where + " has SIZE twice");
      double width = size_value(words, i + 1, lef_path);
      if (i + 2 >= words.size() || words[i + 2].text != "BY") {
        throw std::runtime_error(lef_path + ":" + std::to_string(words[i].line) + ": SIZE of " + cell +
                                 " is not written as <x> BY <y>");
      }
      double height = size_value(words, i + 3, lef_path);
      area = width * height;
      sized = true;
      i += 3;
    }
    if (!closed) throw std::runtime_error(where + " has no END " + cell);
    if (!sized) throw std::runtime_error(where + " has no SIZE");
  }
  if (macros == 0) throw std::runtime_error(lef_path + ": no MACRO " + cell);
  return area;
}

}  // namespace jiwear
