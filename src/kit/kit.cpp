// Kit configuration reader
#include "jiwear/kit.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace jiwear {

namespace {

std::string need_string(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value) throw std::runtime_error(where + ": missing or non-string key '" + key + "'");
  return *value;
}

double need_number(const toml::node_view<const toml::node>& node, const std::string& key,
                   const std::string& where) {
  auto value = node.value<double>();
  if (!value) throw std::runtime_error(where + ": missing or non-numeric key '" + key + "'");
  return *value;
}

std::vector<std::string> need_strings(const toml::table& table, const std::string& key,
                                      const std::string& where) {
  const toml::array* array = table[key].as_array();
  if (!array) throw std::runtime_error(where + ": missing list '" + key + "'");
  std::vector<std::string> out;
  for (const auto& item : *array) {
    auto text = item.value<std::string>();
    if (!text) throw std::runtime_error(where + ": non-string entry in '" + key + "'");
    out.push_back(*text);
  }
  return out;
}

toml::table parse_file(const std::string& path) {
  if (!std::filesystem::exists(path)) throw std::runtime_error("file not found: " + path);
  try {
    return toml::parse_file(path);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(path + ": " + std::string(error.description()));
  }
}

void check_slew_axis(const SlewAxis& axis, const std::string& where) {
  if (!std::isfinite(axis.first_s) || !std::isfinite(axis.last_s) || axis.first_s <= 0.0 || axis.first_s >= axis.last_s) {
    std::ostringstream text;
    text << where << ": [slew_axis] first_s " << axis.first_s << " s and last_s " << axis.last_s
         << " s must be finite with 0 < first_s < last_s";
    throw std::runtime_error(text.str());
  }
}

std::optional<SlewAxis> read_slew_axis(const toml::table& table, const std::string& where) {
  const toml::node* node = table.get("slew_axis");
  if (!node) return std::nullopt;
  const toml::table* entry = node->as_table();
  if (!entry) throw std::runtime_error(where + ": [slew_axis] is not a table");
  for (const auto& [key, value] : *entry)
    if (key.str() != "first_s" && key.str() != "last_s")
      throw std::runtime_error(where + ": [slew_axis] has an unknown key '" + std::string(key.str()) + "'");
  std::string place = where + " [slew_axis]";
  SlewAxis axis{need_number((*entry)["first_s"], "first_s", place), need_number((*entry)["last_s"], "last_s", place)};
  check_slew_axis(axis, where);
  return axis;
}

// Shortest decimal that reads back as the same double, always with a point or an exponent so that TOML sees a float.
std::string exact_number(double value) {
  char text[64];
  for (int digits = 1; digits <= 17; ++digits) {
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    if (std::strtod(text, nullptr) == value) break;
  }
  std::string out = text;
  if (out.find_first_of(".e") == std::string::npos) out += ".0";
  return out;
}

}  // namespace

std::string expand_environment(const std::string& text, const std::map<std::string, std::string>& first) {
  std::string out;
  for (std::size_t i = 0; i < text.size();) {
    if (text[i] != '$') {
      out += text[i++];
      continue;
    }
    std::size_t start = i + 1;
    bool braced = start < text.size() && text[start] == '{';
    if (braced) ++start;
    std::size_t end = start;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
    std::string name = text.substr(start, end - start);
    auto found = first.find(name);
    const char* value = found != first.end() ? found->second.c_str() : std::getenv(name.c_str());
    if (braced && (end >= text.size() || text[end] != '}'))
      throw std::runtime_error("unclosed ${ in " + text);
    if (name.empty() || !value) throw std::runtime_error("environment variable not set: $" + name + " in " + text);
    out += value;
    i = braced ? end + 1 : end;
  }
  return out;
}

Kit read_kit(const std::string& path, const std::string& root) {
  toml::table table = parse_file(path);
  Kit kit;
  kit.root = root;
  kit.name = need_string(table, "name", path);
  kit.library = need_string(table, "library", path);
  kit.limits_path = need_string(table, "limits", path);
  std::string unit = need_string(table, "length_unit", path);
  if (unit == "micrometre") kit.length_unit = LengthUnit::micrometre;
  else if (unit == "metre") kit.length_unit = LengthUnit::metre;
  else throw std::runtime_error(path + ": unknown length_unit '" + unit + "'");
  kit.models = expand_environment(need_string(table, "models", path));
  kit.spiceinit = expand_environment(need_string(table, "spiceinit", path));
  kit.lef = expand_environment(need_string(table, "lef", path));
  kit.extracted = need_string(table, "extracted", path);
  kit.supplies.power = need_strings(table, "power", path);
  kit.supplies.ground = need_strings(table, "ground", path);

  // environment for ngspice
  if (const toml::node* node = table.get("environment")) {
    const toml::table* environment = node->as_table();
    if (!environment) throw std::runtime_error(path + ": [environment] is not a table");
    static const std::regex variable_name("[A-Za-z_][A-Za-z0-9_]*");
    for (const auto& [key, value] : *environment) {
      std::string name(key.str());
      if (!std::regex_match(name, variable_name))
        throw std::runtime_error(path + ": [environment] name '" + name + "' is not a shell variable name");
      const toml::value<std::string>* text = value.as_string();
      if (!text) throw std::runtime_error(path + ": [environment] value of '" + name + "' is not a string");
      kit.environment[name] = expand_environment(text->get());
    }
  }

  // flavours
  const toml::array* flavours = table["flavour"].as_array();
  if (!flavours || flavours->empty()) throw std::runtime_error(path + ": no [[flavour]]");
  for (const auto& node : *flavours) {
    const toml::table& entry = *node.as_table();
    std::string type = need_string(entry, "type", path);
    if (type != "nmos" && type != "pmos") throw std::runtime_error(path + ": flavour type '" + type + "'");
    kit.flavours.push_back({need_string(entry, "model", path), type == "nmos" ? DeviceType::nmos : DeviceType::pmos});
  }

  // processes
  const toml::table* processes = table["process"].as_table();
  if (!processes) throw std::runtime_error(path + ": no [process.*]");
  for (const auto& [name, node] : *processes) {
    const toml::table& entry = *node.as_table();
    kit.processes[std::string(name.str())] = {need_string(entry, "section", path),
                                             expand_environment(need_string(entry, "header", path))};
  }

  // cells
  const toml::array* cells = table["cell"].as_array();
  if (!cells || cells->empty()) throw std::runtime_error(path + ": no [[cell]]");
  for (const auto& node : *cells) {
    const toml::table& entry = *node.as_table();
    kit.cells.push_back({need_string(entry, "name", path), need_strings(entry, "inputs", path),
                         need_strings(entry, "outputs", path)});
  }

  kit.slew_axis = read_slew_axis(table, path);

  // corners from the locked limits
  std::string limits_file = (std::filesystem::path(root) / kit.limits_path).string();
  toml::table limits = parse_file(limits_file);
  const toml::array* corners = limits["corner"].as_array();
  if (!corners || corners->empty()) throw std::runtime_error(limits_file + ": no [[corner]]");
  for (const auto& node : *corners) {
    const toml::table& entry = *node.as_table();
    CornerConfig corner;
    corner.name = need_string(entry, "name", limits_file);
    corner.process = need_string(entry, "process", limits_file);
    corner.vdd = need_number(entry["vdd"], "vdd", limits_file);
    corner.temp = need_number(entry["temp"], "temp", limits_file);
    if (const toml::table* params = entry["params"].as_table()) {
      std::string where = limits_file + " corner " + corner.name;
      corner.bti_duty = need_number((*params)["bti_duty"], "bti_duty", where);
      corner.bti_stress_s = need_number((*params)["bti_stress_s"], "bti_stress_s", where);
      if (*corner.bti_duty < 0.0 || *corner.bti_duty > 1.0 || *corner.bti_stress_s < 0.0)
        throw std::runtime_error(where + ": bti_duty outside 0..1 or negative bti_stress_s");
    }
    kit.corners.push_back(corner);
  }
  return kit;
}

void write_slew_axis(const std::string& kit_path, const SlewAxis& axis, const std::string& note) {
  check_slew_axis(axis, kit_path);
  const std::string marker = "# Written by make characterise (jiwear slew-axis)";

  // current text and its settings
  std::string text;
  {
    std::ifstream in(kit_path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read kit file " + kit_path);
    std::ostringstream buffer;
    buffer << in.rdbuf();
    text = buffer.str();
  }
  toml::table before;
  try {
    before = toml::parse(text, kit_path);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(kit_path + ": " + std::string(error.description()));
  }

  // new block
  std::string block = marker + "\n";
  std::istringstream note_lines(note);
  for (std::string line; std::getline(note_lines, line);) block += line.empty() ? "#\n" : "# " + line + "\n";
  block += "[slew_axis]\nfirst_s = " + exact_number(axis.first_s) + "\nlast_s = " + exact_number(axis.last_s) + "\n";

  // lines with their ends
  std::vector<std::string> lines;
  for (std::size_t at = 0; at < text.size();) {
    std::size_t end = text.find('\n', at);
    end = end == std::string::npos ? text.size() : end + 1;
    lines.push_back(text.substr(at, end - at));
    at = end;
  }
  static const std::regex header_line(R"([ \t]*\[[ \t]*slew_axis[ \t]*\][ \t]*(#.*)?\r?\n?)");
  static const std::regex any_header(R"([ \t]*\[.*\r?\n?)");
  static const std::regex quiet_line(R"([ \t]*(#.*)?\r?\n?)");
  std::vector<std::size_t> headers;
  for (std::size_t i = 0; i < lines.size(); ++i)
    if (std::regex_match(lines[i], header_line)) headers.push_back(i);
  if (headers.size() > 1) throw std::runtime_error(kit_path + ": more than one [slew_axis] header");

  std::string rewritten;
  if (headers.empty()) {
    // append after a blank line
    if (before.contains("slew_axis"))
      throw std::runtime_error(kit_path + ": slew_axis is set without a [slew_axis] header, so it cannot be replaced");
    rewritten = text;
    if (!rewritten.empty() && rewritten.back() != '\n') rewritten += "\n";
    if (!rewritten.empty()) rewritten += "\n";
    rewritten += block;
  } else {
    // Replace from the marker comment through the last key line, and keep the comments and blank lines that follow,
    // because they belong to the next table.
    std::size_t first = headers.front();
    std::size_t last = first;
    for (std::size_t i = first + 1; i < lines.size() && !std::regex_match(lines[i], any_header); ++i)
      if (!std::regex_match(lines[i], quiet_line)) last = i;
    for (std::size_t i = first; i > 0 && lines[i - 1].rfind("#", 0) == 0; --i)
      if (lines[i - 1].rfind(marker, 0) == 0) {
        first = i - 1;
        break;
      }
    for (std::size_t i = 0; i < first; ++i) rewritten += lines[i];
    rewritten += block;
    for (std::size_t i = last + 1; i < lines.size(); ++i) rewritten += lines[i];
  }

  // Parse the new text before writing it, so that a block that reads back differently or a change to any other
  // setting is refused.
  toml::table after;
  try {
    after = toml::parse(rewritten, kit_path);
  } catch (const toml::parse_error& error) {
    throw std::runtime_error(kit_path + ": the rewritten [slew_axis] does not parse: " + std::string(error.description()));
  }
  std::optional<SlewAxis> reread = read_slew_axis(after, kit_path);
  if (!reread || reread->first_s != axis.first_s || reread->last_s != axis.last_s)
    throw std::runtime_error(kit_path + ": the rewritten [slew_axis] does not read back as written");
  before.erase("slew_axis");
  after.erase("slew_axis");
  if (before != after)
    throw std::runtime_error(kit_path + ": rewriting [slew_axis] would change other settings, so the file is kept");

  // replace the file through a temporary
  std::string temporary = kit_path + ".slew_axis.tmp";
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    out << rewritten;
    out.close();
    if (!out) throw std::runtime_error("cannot write " + temporary);
  }
  std::error_code error;
  std::filesystem::rename(temporary, kit_path, error);
  if (error) throw std::runtime_error("cannot replace " + kit_path + ": " + error.message());
}

const CornerConfig& Kit::corner(const std::string& wanted) const {
  for (const auto& entry : corners)
    if (entry.name == wanted) return entry;
  throw std::runtime_error("kit " + name + " has no corner '" + wanted + "'");
}

const CellConfig& Kit::cell(const std::string& wanted) const {
  for (const auto& entry : cells)
    if (entry.name == wanted) return entry;
  throw std::runtime_error("kit " + name + " has no cell '" + wanted + "'");
}

const ProcessConfig& Kit::process(const CornerConfig& corner) const {
  auto found = processes.find(corner.process);
  if (found == processes.end())
    throw std::runtime_error("kit " + name + " has no [process." + corner.process + "] for corner " + corner.name);
  return found->second;
}

std::string Kit::path(const std::string& pattern, const std::string& cell) const {
  std::string out = pattern;
  for (std::size_t at; (at = out.find("{cell}")) != std::string::npos;) out.replace(at, 6, cell);
  out = expand_environment(out);
  if (!out.empty() && out[0] == '/') return out;
  return (std::filesystem::path(root) / out).string();
}

}  // namespace jiwear
