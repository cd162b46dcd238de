// Cell netlist reader
#include "jiwear/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

namespace jiwear {

namespace {

struct Line {
  int number;  // first physical line
  std::string text;
};

struct Decimal {
  std::string mantissa;
  int exponent;
};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::string trim(const std::string& text) {
  std::size_t begin = text.find_first_not_of(" \t\r\n");
  if (begin == std::string::npos) return "";
  std::size_t end = text.find_last_not_of(" \t\r\n");
  return text.substr(begin, end - begin + 1);
}

std::string where(const std::string& source, const Line& line) {
  return source + ":" + std::to_string(line.number) + ": ";
}

// Drop a trailing comment. A '$' only opens a comment at the line start or after
// whitespace, because extracted node names may contain it.
std::string strip_comment(const std::string& text) {
  std::size_t cut = text.find(';');
  for (std::size_t i = 0; i < text.size() && i < cut; ++i) {
    if (text[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1])))) {
      cut = i;
      break;
    }
  }
  return cut == std::string::npos ? text : text.substr(0, cut);
}

// Split into logical lines, comments removed and continuations joined
std::vector<Line> logical_lines(const std::string& text, const std::string& source) {
  std::vector<Line> lines;
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    std::string body = trim(raw);
    if (body.empty() || body[0] == '*') continue;
    body = trim(strip_comment(body));
    if (body.empty()) continue;
    if (body[0] == '+') {
      if (lines.empty()) {
        throw std::runtime_error(source + ":" + std::to_string(number) +
                                 ": continuation line with nothing to continue: " + raw);
      }
      std::string rest = trim(body.substr(1));
      if (!rest.empty()) lines.back().text += " " + rest;
      continue;
    }
    lines.push_back({number, body});
  }
  return lines;
}

// Split on whitespace and glue "key = value" into one token
std::vector<std::string> tokens_of(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream stream(text);
  std::string word;
  while (stream >> word) words.push_back(word);

  std::vector<std::string> tokens;
  for (std::size_t i = 0; i < words.size(); ++i) {
    bool joins = !tokens.empty() && (words[i][0] == '=' || tokens.back().back() == '=');
    if (joins) {
      tokens.back() += words[i];
    } else {
      tokens.push_back(words[i]);
    }
  }
  return tokens;
}

// Parse a SPICE number with an optional scale suffix into an exact decimal
bool parse_decimal(const std::string& text, Decimal& out) {
  std::size_t i = 0;
  std::string mantissa;
  if (i < text.size() && (text[i] == '+' || text[i] == '-')) mantissa += text[i++];
  std::size_t digits = 0;
  while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
    mantissa += text[i++];
    ++digits;
  }
  if (i < text.size() && text[i] == '.') {
    mantissa += text[i++];
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
      mantissa += text[i++];
      ++digits;
    }
  }
  if (digits == 0) return false;

  int exponent = 0;
  if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
    std::size_t start = ++i;
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
    std::size_t exponent_digits = 0;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
      ++i;
      ++exponent_digits;
    }
    if (exponent_digits == 0 || exponent_digits > 4) return false;
    exponent = std::stoi(text.substr(start, i - start));
  }

  static const std::vector<std::pair<std::string, int>> suffixes = {
      {"meg", 6}, {"f", -15}, {"p", -12}, {"n", -9}, {"u", -6}, {"m", -3}, {"k", 3}, {"g", 9}, {"t", 12}};
  std::string suffix = lower(text.substr(i));
  if (!suffix.empty()) {
    auto match = std::find_if(suffixes.begin(), suffixes.end(),
                              [&](const auto& entry) { return entry.first == suffix; });
    if (match == suffixes.end()) return false;
    exponent += match->second;
  }
  out = {mantissa, exponent};
  return true;
}

double decimal_value(const Decimal& number, int shift) {
  std::string text = number.mantissa + "e" + std::to_string(number.exponent + shift);
  return std::strtod(text.c_str(), nullptr);
}

const Flavour* find_flavour(const std::vector<Flavour>& flavours, const std::string& model) {
  std::string key = lower(model);
  for (const Flavour& flavour : flavours) {
    if (lower(flavour.model) == key) return &flavour;
  }
  return nullptr;
}

Transistor read_transistor(const Line& line, const std::vector<std::string>& tokens,
                           const std::vector<Flavour>& flavours, LengthUnit unit, const std::string& source) {
  std::string at = where(source, line);

  // Separate nodes and model from parameters
  std::vector<std::string> positional;
  std::map<std::string, std::string> params;
  for (std::size_t i = 1; i < tokens.size(); ++i) {
    std::size_t equals = tokens[i].find('=');
    if (equals == std::string::npos) {
      if (!params.empty()) throw std::runtime_error(at + "node or model after parameters: " + line.text);
      positional.push_back(tokens[i]);
      continue;
    }
    std::string key = lower(tokens[i].substr(0, equals));
    std::string value = tokens[i].substr(equals + 1);
    if (key.empty() || value.empty()) throw std::runtime_error(at + "malformed parameter '" + tokens[i] + "': " + line.text);
    if (!params.emplace(key, value).second) throw std::runtime_error(at + "parameter " + key + " given twice: " + line.text);
  }
  if (positional.empty()) throw std::runtime_error(at + "instance without a model: " + line.text);

  std::string model = positional.back();
  const Flavour* flavour = find_flavour(flavours, model);
  if (!flavour) throw std::runtime_error(at + "model " + model + " is not a known device flavour: " + line.text);
  if (positional.size() != 5) {
    throw std::runtime_error(at + "transistor needs drain, gate, source and bulk, found " +
                             std::to_string(positional.size() - 1) + " nodes: " + line.text);
  }

  Transistor device;
  device.name = tokens[0];
  device.drain = positional[0];
  device.gate = positional[1];
  device.source = positional[2];
  device.bulk = positional[3];
  device.model = flavour->model;
  device.type = flavour->type;

  // Convert L and W to nm
  int shift = unit == LengthUnit::micrometre ? 3 : 9;
  auto length = [&](const std::string& key) {
    auto found = params.find(key);
    if (found == params.end()) throw std::runtime_error(at + "transistor " + device.name + " has no " + key + "=: " + line.text);
    Decimal number;
    if (!parse_decimal(found->second, number)) {
      throw std::runtime_error(at + "garbled number " + key + "=" + found->second + ": " + line.text);
    }
    double value = decimal_value(number, shift);
    if (!std::isfinite(value) || value <= 0.0) {
      throw std::runtime_error(at + key + "=" + found->second + " is not a positive length: " + line.text);
    }
    return value;
  };
  device.length_nm = length("l");
  device.width_nm = length("w");

  auto multiplier = params.find("m");
  if (multiplier != params.end()) {
    Decimal number;
    if (!parse_decimal(multiplier->second, number)) {
      throw std::runtime_error(at + "garbled number m=" + multiplier->second + ": " + line.text);
    }
    double value = decimal_value(number, 0);
    if (!(value >= 1.0 && value <= std::numeric_limits<int>::max()) || value != std::floor(value)) {
      throw std::runtime_error(at + "m=" + multiplier->second + " is not a positive whole number: " + line.text);
    }
    device.multiplier = static_cast<int>(value);
  }
  return device;
}

Subcircuit parse_named(const std::string& text, const std::string& cell, const std::vector<Flavour>& flavours,
                       LengthUnit unit, const std::string& source) {
  std::vector<Line> lines = logical_lines(text, source);
  std::string wanted = lower(cell);

  // Find the one .subckt of the cell
  std::size_t start = lines.size();
  for (std::size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> tokens = tokens_of(lines[i].text);
    if (tokens.size() < 2 || lower(tokens[0]) != ".subckt" || lower(tokens[1]) != wanted) continue;
    if (start != lines.size()) {
      throw std::runtime_error(where(source, lines[i]) + "second definition of subcircuit " + cell);
    }
    start = i;
  }
  if (start == lines.size()) throw std::runtime_error(source + ": no subcircuit " + cell);

  Subcircuit circuit;
  std::vector<std::string> header = tokens_of(lines[start].text);
  circuit.name = header[1];
  for (std::size_t i = 2; i < header.size(); ++i) {
    if (header[i].find('=') != std::string::npos || lower(header[i]) == "params:") break;
    circuit.ports.push_back(header[i]);
  }

  // Read the body up to .ends
  std::set<std::string> names;
  for (std::size_t i = start + 1; i < lines.size(); ++i) {
    const Line& line = lines[i];
    std::vector<std::string> tokens = tokens_of(line.text);
    std::string keyword = lower(tokens[0]);

    if (keyword == ".ends") {
      if (tokens.size() > 1 && lower(tokens[1]) != wanted) {
        throw std::runtime_error(where(source, line) + ".ends names " + tokens[1] + " inside subcircuit " + cell);
      }
      return circuit;
    }
    if (keyword == ".end") break;
    if (keyword == ".subckt") {
      std::string inner = tokens.size() > 1 ? tokens[1] + " " : "";
      throw std::runtime_error(where(source, line) + "subcircuit " + inner + "starts inside " + cell + " before its .ends");
    }
    if (keyword[0] != '.' && !names.insert(keyword).second) {
      throw std::runtime_error(where(source, line) + "instance " + tokens[0] + " appears twice in " + cell);
    }

    char kind = keyword[0];
    if (kind == 'x' || kind == 'm') {
      circuit.transistors.push_back(read_transistor(line, tokens, flavours, unit, source));
    } else if (kind != 'v' && kind != 'c' && kind != 'r' && kind != '.') {
      throw std::runtime_error(where(source, line) + "element " + tokens[0] + " is not a transistor, capacitor, " +
                               "resistor or voltage source: " + line.text);
    }
    circuit.lines.push_back(line.text);
  }
  throw std::runtime_error(source + ": subcircuit " + cell + " has no .ends");
}

}  // namespace

Subcircuit parse_subcircuit(const std::string& text, const std::string& cell, const std::vector<Flavour>& flavours,
                            LengthUnit unit) {
  return parse_named(text, cell, flavours, unit, "netlist text");
}

Subcircuit read_subcircuit(const std::string& path, const std::string& cell, const std::vector<Flavour>& flavours,
                           LengthUnit unit) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open netlist " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return parse_named(text.str(), cell, flavours, unit, path);
}

}  // namespace jiwear
