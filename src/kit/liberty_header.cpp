// Kit Liberty header reader
#include "jiwear/liberty_header.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace jiwear {

namespace {

struct Token {
  enum Kind { word, string, symbol, end } kind;
  std::string text;
  int line;
  std::size_t offset = 0;  // of the first character in the text
};

struct Simple {
  std::string name;
  Token value;
};

struct Complex {
  std::string name;
  std::vector<Token> args;
  int line;
};

struct Group {
  std::string name;
  std::vector<Token> args;
  int line = 0;
  std::size_t first_cell = std::string::npos;  // offset of the first cell group of the library
  std::vector<Simple> simples;
  std::vector<Complex> complexes;
  std::vector<Group> groups;
};

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

  const Token& peek() {
    if (!ready_) {
      next_ = scan();
      ready_ = true;
    }
    return next_;
  }

  Token take() {
    peek();
    ready_ = false;
    return next_;
  }

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + message);
  }

 private:
  Token scan() {
    skip_space();
    if (at_ >= text_.size()) return {Token::end, "", line_, at_};

    char c = text_[at_];
    int line = line_;
    std::size_t start = at_;
    if (c == '"') {
      std::string value;
      for (++at_;; ++at_) {
        if (at_ >= text_.size()) fail(line, "string not closed");
        if (text_[at_] == '"') break;
        if (text_[at_] == '\\' && at_ + 1 < text_.size() && text_[at_ + 1] == '\n') {
          ++at_;
          ++line_;
          continue;
        }
        if (text_[at_] == '\n') ++line_;
        value += text_[at_];
      }
      ++at_;
      return {Token::string, value, line, start};
    }
    if (std::string("(){}:;,").find(c) != std::string::npos) {
      ++at_;
      return {Token::symbol, std::string(1, c), line, start};
    }

    while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
           std::string("(){}:;,\"").find(text_[at_]) == std::string::npos &&
           text_.compare(at_, 2, "/*") != 0) {
      ++at_;
    }
    return {Token::word, text_.substr(start, at_ - start), line, start};
  }

  // Skip blanks, comments and backslash line continuations
  void skip_space() {
    while (at_ < text_.size()) {
      char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (c == '\\') {
        std::size_t after = at_ + 1;
        while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r')) ++after;
        if (after >= text_.size() || text_[after] != '\n') return;
        at_ = after;
      } else if (text_.compare(at_, 2, "/*") == 0) {
        std::size_t close = text_.find("*/", at_ + 2);
        if (close == std::string::npos) fail(line_, "comment not closed");
        line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + close, '\n'));
        at_ = close + 2;
      } else {
        return;
      }
    }
  }

  const std::string& text_;
  std::string source_;
  std::size_t at_ = 0;
  int line_ = 1;
  Token next_{Token::end, "", 0};
  bool ready_ = false;
};

std::string shown(const Token& token) {
  return token.kind == Token::end ? "end of file" : "'" + token.text + "'";
}

std::vector<Token> arguments(Lexer& lexer) {
  std::vector<Token> args;
  if (lexer.peek().kind == Token::symbol && lexer.peek().text == ")") {
    lexer.take();
    return args;
  }
  for (;;) {
    Token value = lexer.take();
    if (value.kind != Token::word && value.kind != Token::string) lexer.fail(value.line, "expected a value, found " + shown(value));
    args.push_back(value);
    Token separator = lexer.take();
    if (separator.kind == Token::symbol && separator.text == ")") return args;
    if (separator.kind != Token::symbol || separator.text != ",") {
      lexer.fail(separator.line, "expected ',' or ')', found " + shown(separator));
    }
  }
}

void skip_semicolon(Lexer& lexer) {
  if (lexer.peek().kind == Token::symbol && lexer.peek().text == ";") lexer.take();
}

// Parse statements up to the closing brace. At library level the header also ends at
// the first cell group, whose body is never read.
void parse_body(Lexer& lexer, Group& group, int depth) {
  for (;;) {
    Token name = lexer.take();
    if (name.kind == Token::end) lexer.fail(name.line, "group " + group.name + " not closed");
    if (name.kind == Token::symbol && name.text == "}") return;
    if (name.kind != Token::word) lexer.fail(name.line, "expected an attribute or group name, found " + shown(name));

    Token next = lexer.take();
    if (next.kind == Token::symbol && next.text == ":") {
      Token value = lexer.take();
      if (value.kind != Token::word && value.kind != Token::string) {
        lexer.fail(value.line, "attribute " + name.text + " has no value");
      }
      group.simples.push_back({name.text, value});
      skip_semicolon(lexer);
      continue;
    }
    if (next.kind != Token::symbol || next.text != "(") {
      lexer.fail(next.line, "expected ':' or '(' after " + name.text + ", found " + shown(next));
    }

    std::vector<Token> args = arguments(lexer);
    if (lexer.peek().kind == Token::symbol && lexer.peek().text == "{") {
      if (depth == 1 && name.text == "cell") {
        group.first_cell = name.offset;
        return;
      }
      lexer.take();
      Group child;
      child.name = name.text;
      child.args = args;
      child.line = name.line;
      parse_body(lexer, child, depth + 1);
      group.groups.push_back(std::move(child));
      continue;
    }
    group.complexes.push_back({name.text, args, name.line});
    skip_semicolon(lexer);
  }
}

class Reader {
 public:
  Reader(const Group& library, const std::string& source) : library_(library), source_(source) {}

  const Token& simple(const std::string& name) const {
    const Simple* found = nullptr;
    for (const Simple& item : library_.simples) {
      if (item.name != name) continue;
      if (found) fail(item.value.line, name, "given twice in the library group");
      found = &item;
    }
    if (!found) throw std::runtime_error(source_ + ": attribute " + name + " missing from the library group before the first cell");
    return found->value;
  }

  double number(const Token& token, const std::string& name) const {
    const char* begin = token.text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (token.text.empty() || end != begin + token.text.size() || !std::isfinite(value)) {
      fail(token.line, name, "garbled number '" + token.text + "'");
    }
    return value;
  }

  double number(const std::string& name) const { return number(simple(name), name); }

  double bounded(const std::string& name, double low, double high, bool low_included, bool high_included) const {
    const Token& token = simple(name);
    double value = number(token, name);
    bool low_ok = low_included ? value >= low : value > low;
    bool high_ok = high_included ? value <= high : value < high;
    if (!low_ok || !high_ok) {
      fail(token.line, name, "value " + token.text + " outside " + (low_included ? "[" : "(") + format(low) + ", " +
                                 format(high) + (high_included ? "]" : ")"));
    }
    return value;
  }

  double positive(const std::string& name) const { return bounded(name, 0.0, HUGE_VAL, false, false); }

  // Return the scale of a unit such as "10ps", a count of 1, 10 or 100 times a known unit
  double unit(const std::string& name, const std::map<std::string, double>& units) const {
    const Token& token = simple(name);
    std::size_t digits = 0;
    while (digits < token.text.size() && std::isdigit(static_cast<unsigned char>(token.text[digits]))) ++digits;
    std::string count = token.text.substr(0, digits);
    auto known = units.find(lower(token.text.substr(digits)));
    if ((count != "1" && count != "10" && count != "100") || known == units.end()) {
      fail(token.line, name, "unknown unit '" + token.text + "'");
    }
    return std::stod(count) * known->second;
  }

  const Complex& complex(const std::string& name) const {
    const Complex* found = nullptr;
    for (const Complex& item : library_.complexes) {
      if (item.name != name) continue;
      if (found) fail(item.line, name, "given twice in the library group");
      found = &item;
    }
    if (!found) throw std::runtime_error(source_ + ": attribute " + name + " missing from the library group before the first cell");
    return *found;
  }

  [[noreturn]] void fail(int line, const std::string& name, const std::string& message) const {
    throw std::runtime_error(source_ + ":" + std::to_string(line) + ": attribute " + name + ": " + message);
  }

  static std::string format(double value) {
    if (std::isinf(value)) return "inf";
    std::ostringstream text;
    text << value;
    return text.str();
  }

 private:
  const Group& library_;
  std::string source_;
};

// Read the slew axis of the library's normalized driver waveform, empty when it has none
std::vector<double> driver_slews(const Group& library, const Reader& reader) {
  const Group* waveform = nullptr;
  for (const Group& group : library.groups) {
    if (group.name != "normalized_driver_waveform") continue;
    if (waveform) reader.fail(group.line, group.name, "more than one group in the library");
    waveform = &group;
  }
  if (!waveform) return {};

  const Complex* index = nullptr;
  for (const Complex& item : waveform->complexes) {
    if (item.name == "index_1") index = &item;
  }
  if (!index) reader.fail(waveform->line, "normalized_driver_waveform", "group has no index_1");
  if (index->args.size() != 1) reader.fail(index->line, "normalized_driver_waveform index_1", "expected one quoted list");

  std::vector<double> slews;
  std::stringstream list(index->args[0].text);
  std::string item;
  while (std::getline(list, item, ',')) {
    std::size_t begin = item.find_first_not_of(" \t\r\n");
    std::size_t end = item.find_last_not_of(" \t\r\n");
    std::string text = begin == std::string::npos ? "" : item.substr(begin, end - begin + 1);
    double value = reader.number({Token::word, text, index->line}, "normalized_driver_waveform index_1");
    if (value < 0.0 || (!slews.empty() && value <= slews.back())) {
      reader.fail(index->line, "normalized_driver_waveform index_1", "slews must be non-negative and increasing");
    }
    slews.push_back(value);
  }
  if (slews.empty()) reader.fail(index->line, "normalized_driver_waveform index_1", "empty list");
  return slews;
}

Group parse_library(Lexer& lexer) {
  // Open the library group
  Token keyword = lexer.take();
  if (keyword.kind != Token::word || keyword.text != "library") {
    lexer.fail(keyword.line, "expected the library group, found " + shown(keyword));
  }
  Token open = lexer.take();
  if (open.kind != Token::symbol || open.text != "(") lexer.fail(open.line, "expected '(' after library");
  Group library;
  library.name = "library";
  library.args = arguments(lexer);
  Token brace = lexer.take();
  if (brace.kind != Token::symbol || brace.text != "{") lexer.fail(brace.line, "expected '{' to open the library group");
  if (library.args.size() != 1) lexer.fail(keyword.line, "library group needs exactly one name");
  parse_body(lexer, library, 1);
  return library;
}

LibertyHeader parse_named(const std::string& text, const std::string& source) {
  Lexer lexer(text, source);
  Group library = parse_library(lexer);

  Reader reader(library, source);
  LibertyHeader header;
  header.library_name = library.args[0].text;

  // Read units
  header.time_unit = reader.simple("time_unit").text;
  header.time_unit_s = reader.unit("time_unit", {{"ps", 1e-12}, {"ns", 1e-9}});
  header.voltage_unit = reader.simple("voltage_unit").text;
  header.voltage_unit_v = reader.unit("voltage_unit", {{"v", 1.0}, {"mv", 1e-3}});

  const Complex& load = reader.complex("capacitive_load_unit");
  if (load.args.size() != 2) reader.fail(load.line, load.name, "expected (value, unit)");
  double scale = reader.number(load.args[0], load.name);
  if (!(scale > 0.0)) reader.fail(load.line, load.name, "scale must be positive");
  header.capacitance_unit = load.args[1].text;
  std::string capacitance = lower(header.capacitance_unit);
  if (capacitance == "ff") {
    header.capacitance_unit_f = scale * 1e-15;
  } else if (capacitance == "pf") {
    header.capacitance_unit_f = scale * 1e-12;
  } else {
    reader.fail(load.line, load.name, "unknown unit '" + header.capacitance_unit + "'");
  }

  // Read thresholds
  auto percent = [&](const std::string& name) { return reader.bounded(name, 0.0, 100.0, false, false); };
  header.input_threshold_pct_rise = percent("input_threshold_pct_rise");
  header.input_threshold_pct_fall = percent("input_threshold_pct_fall");
  header.output_threshold_pct_rise = percent("output_threshold_pct_rise");
  header.output_threshold_pct_fall = percent("output_threshold_pct_fall");
  header.slew_lower_threshold_pct_rise = percent("slew_lower_threshold_pct_rise");
  header.slew_lower_threshold_pct_fall = percent("slew_lower_threshold_pct_fall");
  header.slew_upper_threshold_pct_rise = percent("slew_upper_threshold_pct_rise");
  header.slew_upper_threshold_pct_fall = percent("slew_upper_threshold_pct_fall");
  if (header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise) {
    reader.fail(reader.simple("slew_upper_threshold_pct_rise").line, "slew_upper_threshold_pct_rise",
                "not above slew_lower_threshold_pct_rise");
  }
  if (header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall) {
    reader.fail(reader.simple("slew_upper_threshold_pct_fall").line, "slew_upper_threshold_pct_fall",
                "not above slew_lower_threshold_pct_fall");
  }
  header.slew_derate_from_library = reader.bounded("slew_derate_from_library", 0.0, 1.0, false, true);

  // Read nominal conditions and limits
  header.nom_voltage = reader.positive("nom_voltage");
  header.nom_temperature = reader.number("nom_temperature");
  header.nom_process = reader.number("nom_process");
  header.default_max_transition = reader.positive("default_max_transition");
  header.driver_waveform_slews = driver_slews(library, reader);
  return header;
}

std::string read_liberty_text(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot open Liberty file " + path);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

}  // namespace

LibertyHeader parse_liberty_header(const std::string& text) { return parse_named(text, "Liberty text"); }

LibertyHeader read_liberty_header(const std::string& path) { return parse_named(read_liberty_text(path), path); }

std::string liberty_header_text(const std::string& path) {
  std::string text = read_liberty_text(path);
  Lexer lexer(text, path);
  Group library = parse_library(lexer);
  return text.substr(0, library.first_cell);
}

}  // namespace jiwear
