// Shifted netlist writer
#include "jiwear/shifted.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>

#include "jiwear/spice.hpp"

namespace jiwear {

namespace {
std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), ::tolower);
  return text;
}
}  // namespace

void write_shifted_netlist(const std::string& source, const Subcircuit& cell, const std::map<std::string, double>& shifts_v,
                           const std::string& destination, const std::string& header_comment) {
  std::map<std::string, const Transistor*> devices;
  for (const auto& device : cell.transistors) devices[lower(device.name)] = &device;
  std::map<std::string, double> shift_of;
  for (const auto& [name, shift] : shifts_v) {
    if (!devices.count(lower(name))) throw std::runtime_error("shift given for unknown transistor " + name);
    if (!shift_of.emplace(lower(name), shift).second) throw std::runtime_error("two shifts given for transistor " + name);
  }

  std::istringstream in(spice::read_text(source));
  std::ostringstream out;
  std::istringstream comment(header_comment);
  for (std::string line; std::getline(comment, line);) out << "* " << line << "\n";

  bool inside = false;
  std::set<std::string> done;
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream fields(line);
    std::string first;
    fields >> first;
    std::string key = lower(first);
    if (key == ".subckt") {
      std::string name;
      fields >> name;
      inside = name == cell.name;
    } else if (inside && key == ".ends") {
      for (const auto& device : cell.transistors) {
        auto found = shift_of.find(lower(device.name));
        double shift = found == shift_of.end() ? 0.0 : found->second;
        std::ostringstream value;
        value << std::setprecision(9) << std::scientific << shift;
        std::string node = "sh_" + device.name;
        if (device.type == DeviceType::nmos)
          out << "VSH_" << device.name << " " << device.gate << " " << node << " DC " << value.str() << "\n";
        else
          out << "VSH_" << device.name << " " << node << " " << device.gate << " DC " << value.str() << "\n";
      }
      inside = false;
    } else if (inside && !key.empty() && key[0] == '+') {
      throw std::runtime_error(source + ": continuation lines are not handled by the shifted writer");
    } else if (inside && devices.count(key)) {
      // replace the gate terminal, the second field
      std::vector<std::string> tokens{first};
      for (std::string token; fields >> token;) tokens.push_back(token);
      if (tokens.size() < 5) throw std::runtime_error(source + ": short transistor line: " + line);
      if (tokens[2] != devices[key]->gate) throw std::runtime_error(source + ": gate mismatch on " + line);
      tokens[2] = "sh_" + devices[key]->name;
      std::ostringstream joined;
      for (std::size_t i = 0; i < tokens.size(); ++i) joined << (i ? " " : "") << tokens[i];
      out << joined.str() << "\n";
      done.insert(key);
      continue;
    }
    out << line << "\n";
  }
  if (done.size() != devices.size()) throw std::runtime_error(source + ": not every transistor of " + cell.name + " was found");

  spice::write_text(destination, out.str());
}

}  // namespace jiwear
