// Cell logic and device stress
#include "jiwear/stress.hpp"

#include <algorithm>
#include <cstdint>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

namespace jiwear {

namespace {

constexpr std::size_t kMaxEnumeratedInputs = 16;
constexpr std::size_t kMaxFunctionInputs = 8;

enum class Conduction { off, on, unknown };

std::string join(const std::vector<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : " ") + name;
  return text;
}

std::set<std::string> cell_nets(const Subcircuit& cell) {
  std::set<std::string> nets(cell.ports.begin(), cell.ports.end());
  for (const auto& device : cell.transistors) {
    nets.insert(device.drain);
    nets.insert(device.gate);
    nets.insert(device.source);
    nets.insert(device.bulk);
  }
  return nets;
}

// Seed the driven nets: supplies present in the cell, then the inputs.
NetLevels driven_levels(const Subcircuit& cell, const Supplies& supplies,
                        const std::map<std::string, bool>& inputs) {
  const std::set<std::string> nets = cell_nets(cell);
  NetLevels driven;
  bool has_power = false;
  bool has_ground = false;
  for (const auto& net : supplies.power) {
    if (nets.count(net) == 0) continue;
    driven[net] = 1;
    has_power = true;
  }
  for (const auto& net : supplies.ground) {
    if (nets.count(net) == 0) continue;
    if (driven.count(net) != 0) {
      throw std::invalid_argument("cell " + cell.name + ": net " + net + " is listed as both power and ground");
    }
    driven[net] = 0;
    has_ground = true;
  }
  if (!has_power || !has_ground) {
    throw std::invalid_argument("cell " + cell.name + " has no " + (has_power ? "ground" : "power") +
                                " net among [" + join(has_power ? supplies.ground : supplies.power) + "]");
  }

  const std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
  for (const auto& [name, level] : inputs) {
    if (ports.count(name) == 0) {
      throw std::invalid_argument("cell " + cell.name + " has no input port " + name);
    }
    if (driven.count(name) != 0) {
      throw std::invalid_argument("cell " + cell.name + ": input " + name + " is a supply net");
    }
    driven[name] = level ? 1 : 0;
  }
  return driven;
}

Conduction conduction(const Transistor& device, const NetLevels& levels) {
  const int gate = levels.at(device.gate);
  if (gate < 0) return Conduction::unknown;
  const bool on = device.type == DeviceType::nmos ? gate == 1 : gate == 0;
  return on ? Conduction::on : Conduction::off;
}

// Collect the driven levels that a net reaches through channels, stopping at driven nets.
std::set<int> reachable_levels(const std::string& start, const Subcircuit& cell,
                               const std::vector<Conduction>& states, const NetLevels& driven,
                               bool include_unknown) {
  std::set<int> reached;
  std::set<std::string> visited{start};
  std::vector<std::string> pending{start};
  while (!pending.empty()) {
    const std::string net = pending.back();
    pending.pop_back();
    for (std::size_t index = 0; index < cell.transistors.size(); ++index) {
      const Conduction state = states[index];
      if (state == Conduction::off || (state == Conduction::unknown && !include_unknown)) continue;
      const Transistor& device = cell.transistors[index];
      std::string other;
      if (device.drain == net) {
        other = device.source;
      } else if (device.source == net) {
        other = device.drain;
      } else {
        continue;
      }
      if (!visited.insert(other).second) continue;
      const auto found = driven.find(other);
      if (found != driven.end()) {
        reached.insert(found->second);
      } else {
        pending.push_back(other);
      }
    }
  }
  return reached;
}

std::string vector_text(const std::vector<std::string>& inputs, std::uint32_t vector) {
  std::string text;
  for (std::size_t bit = 0; bit < inputs.size(); ++bit) {
    text += (text.empty() ? "" : " ") + inputs[bit] + "=" + (((vector >> bit) & 1U) != 0 ? "1" : "0");
  }
  return text;
}

void check_inputs(const Subcircuit& cell, const std::vector<std::string>& inputs, std::size_t limit) {
  if (inputs.empty()) throw std::invalid_argument("cell " + cell.name + ": no inputs given");
  if (inputs.size() > limit) {
    throw std::invalid_argument("cell " + cell.name + ": " + std::to_string(inputs.size()) +
                                " inputs, at most " + std::to_string(limit) + " can be enumerated");
  }
  std::set<std::string> seen;
  for (const auto& name : inputs) {
    if (!seen.insert(name).second) {
      throw std::invalid_argument("cell " + cell.name + ": input " + name + " is given twice");
    }
  }
}

std::map<std::string, bool> input_vector(const std::vector<std::string>& inputs, std::uint32_t vector) {
  std::map<std::string, bool> values;
  for (std::size_t bit = 0; bit < inputs.size(); ++bit) values[inputs[bit]] = ((vector >> bit) & 1U) != 0;
  return values;
}

// Quine-McCluskey over minterms; a term is a (value, care mask) pair.
struct Term {
  std::uint32_t value;
  std::uint32_t care;
  bool operator<(const Term& other) const {
    return care != other.care ? care < other.care : value < other.value;
  }
  bool operator==(const Term& other) const { return care == other.care && value == other.value; }
  bool covers(std::uint32_t minterm) const { return (minterm & care) == value; }
};

int popcount(std::uint32_t bits) {
  int count = 0;
  for (; bits != 0; bits &= bits - 1) ++count;
  return count;
}

std::vector<Term> prime_implicants(const std::vector<std::uint32_t>& minterms, std::uint32_t full_mask) {
  std::set<Term> current;
  for (auto minterm : minterms) current.insert({minterm, full_mask});
  std::set<Term> primes;
  while (!current.empty()) {
    std::set<Term> merged;
    std::set<Term> used;
    for (auto first = current.begin(); first != current.end(); ++first) {
      for (auto second = std::next(first); second != current.end(); ++second) {
        if (first->care != second->care) continue;
        const std::uint32_t difference = first->value ^ second->value;
        if (popcount(difference) != 1) continue;
        merged.insert({first->value & ~difference, first->care & ~difference});
        used.insert(*first);
        used.insert(*second);
      }
    }
    for (const auto& term : current) {
      if (used.count(term) == 0) primes.insert(term);
    }
    current = merged;
  }
  return {primes.begin(), primes.end()};
}

int literal_count(const std::vector<Term>& terms) {
  int count = 0;
  for (const auto& term : terms) count += popcount(term.care);
  return count;
}

// Branch over the uncovered minterm with the fewest candidate primes, keeping the smallest cover.
void search_cover(const std::vector<Term>& primes, const std::vector<std::uint32_t>& uncovered,
                  std::vector<Term>& chosen, std::vector<Term>& best, bool& found) {
  if (uncovered.empty()) {
    const bool better = !found || chosen.size() < best.size() ||
                        (chosen.size() == best.size() && literal_count(chosen) < literal_count(best));
    if (better) {
      best = chosen;
      found = true;
    }
    return;
  }
  if (found && chosen.size() + 1 > best.size()) return;

  std::uint32_t pivot = uncovered.front();
  std::size_t fewest = std::numeric_limits<std::size_t>::max();
  for (auto minterm : uncovered) {
    std::size_t candidates = 0;
    for (const auto& prime : primes) candidates += prime.covers(minterm) ? 1 : 0;
    if (candidates < fewest) {
      fewest = candidates;
      pivot = minterm;
    }
  }

  for (const auto& prime : primes) {
    if (!prime.covers(pivot)) continue;
    std::vector<std::uint32_t> rest;
    for (auto minterm : uncovered) {
      if (!prime.covers(minterm)) rest.push_back(minterm);
    }
    chosen.push_back(prime);
    search_cover(primes, rest, chosen, best, found);
    chosen.pop_back();
  }
}

}  // namespace

NetLevels evaluate_cell(const Subcircuit& cell, const Supplies& supplies,
                        const std::map<std::string, bool>& inputs) {
  const NetLevels driven = driven_levels(cell, supplies, inputs);

  // Start every other net unknown and refine until nothing changes.
  NetLevels levels;
  for (const auto& net : cell_nets(cell)) {
    const auto found = driven.find(net);
    levels[net] = found != driven.end() ? found->second : -1;
  }

  // Each pass can only settle nets (a settled net never changes), so the pass count is bounded by the net count.
  const std::size_t passes = levels.size() + 1;
  std::vector<Conduction> states(cell.transistors.size());
  for (std::size_t pass = 0; pass < passes; ++pass) {
    for (std::size_t index = 0; index < cell.transistors.size(); ++index) {
      states[index] = conduction(cell.transistors[index], levels);
    }

    bool changed = false;
    for (auto& [net, level] : levels) {
      if (driven.count(net) != 0) continue;
      const std::set<int> surely = reachable_levels(net, cell, states, driven, false);
      const std::set<int> maybe = reachable_levels(net, cell, states, driven, true);
      int next = -1;
      if (surely.count(1) != 0 && maybe.count(0) == 0) next = 1;
      if (surely.count(0) != 0 && maybe.count(1) == 0) next = 0;
      if (next != level) {
        level = next;
        changed = true;
      }
    }
    if (!changed) return levels;
  }
  throw std::logic_error("cell " + cell.name + ": switch-level evaluation did not settle");
}

std::map<std::string, double> net_high_probability(const Subcircuit& cell, const Supplies& supplies,
                                                   const std::vector<std::string>& inputs, double duty) {
  if (!(duty >= 0.0 && duty <= 1.0)) {
    std::ostringstream value;
    value.precision(17);
    value << duty;
    throw std::invalid_argument("cell " + cell.name + ": duty factor must lie in [0, 1], got " + value.str());
  }
  check_inputs(cell, inputs, kMaxEnumeratedInputs);

  std::set<std::string> gate_nets;
  for (const auto& device : cell.transistors) gate_nets.insert(device.gate);

  std::map<std::string, double> probability;
  std::set<std::string> undecided;
  const std::uint32_t vectors = 1U << inputs.size();
  for (std::uint32_t vector = 0; vector < vectors; ++vector) {
    // Weigh the vector by the product of each input's probability.
    double weight = 1.0;
    for (std::size_t bit = 0; bit < inputs.size(); ++bit) weight *= ((vector >> bit) & 1U) != 0 ? duty : 1.0 - duty;
    if (weight == 0.0) continue;

    const NetLevels levels = evaluate_cell(cell, supplies, input_vector(inputs, vector));
    for (const auto& [net, level] : levels) {
      if (level < 0) {
        if (gate_nets.count(net) != 0) {
          throw std::runtime_error("cell " + cell.name + ": gate net " + net + " floats or fights for " +
                                   vector_text(inputs, vector) + ", so the stress of its devices is undecided");
        }
        undecided.insert(net);
        continue;
      }
      probability[net] += level == 1 ? weight : 0.0;
    }
  }

  // Drop diffusion nets that float in some vector, and state the driven nets exactly.
  for (const auto& net : undecided) probability.erase(net);
  for (const auto& name : inputs) probability[name] = duty;
  for (const auto& net : supplies.power) {
    if (probability.count(net) != 0) probability[net] = 1.0;
  }
  for (const auto& net : supplies.ground) {
    if (probability.count(net) != 0) probability[net] = 0.0;
  }
  return probability;
}

std::vector<DeviceStress> device_stress(const Subcircuit& cell, const Supplies& supplies,
                                        const std::vector<std::string>& inputs, double duty) {
  const auto probability = net_high_probability(cell, supplies, inputs, duty);
  std::vector<DeviceStress> stresses;
  stresses.reserve(cell.transistors.size());
  for (const auto& device : cell.transistors) {
    const auto found = probability.find(device.gate);
    if (found == probability.end()) {
      throw std::runtime_error("cell " + cell.name + ": gate net " + device.gate + " of " + device.name +
                               " has no decided level");
    }
    DeviceStress stress;
    stress.name = device.name;
    stress.type = device.type;
    stress.gate = device.gate;
    stress.gate_high_probability = found->second;
    stress.duty = device.type == DeviceType::nmos ? found->second : 1.0 - found->second;
    stresses.push_back(stress);
  }
  return stresses;
}

std::string liberty_function(const Subcircuit& cell, const Supplies& supplies,
                             const std::vector<std::string>& inputs, const std::string& output) {
  check_inputs(cell, inputs, kMaxFunctionInputs);
  if (std::find(cell.ports.begin(), cell.ports.end(), output) == cell.ports.end()) {
    throw std::invalid_argument("cell " + cell.name + " has no output port " + output);
  }
  if (std::find(inputs.begin(), inputs.end(), output) != inputs.end()) {
    throw std::invalid_argument("cell " + cell.name + ": " + output + " is both an input and the output");
  }

  // Number the variables by sorted pin name so that the order of the inputs does not matter.
  std::vector<std::string> names = inputs;
  std::sort(names.begin(), names.end());
  const std::uint32_t vectors = 1U << names.size();
  const std::uint32_t full_mask = vectors - 1;

  std::vector<std::uint32_t> minterms;
  for (std::uint32_t vector = 0; vector < vectors; ++vector) {
    const NetLevels levels = evaluate_cell(cell, supplies, input_vector(names, vector));
    const int level = levels.at(output);
    if (level < 0) {
      throw std::runtime_error("cell " + cell.name + ": output " + output + " floats or fights for " +
                               vector_text(names, vector) + ", which a static function cannot describe");
    }
    if (level == 1) minterms.push_back(vector);
  }
  if (minterms.empty() || minterms.size() == vectors) {
    throw std::runtime_error("cell " + cell.name + ": output " + output + " is constant " +
                             (minterms.empty() ? "0" : "1"));
  }

  // Take the essential primes, then search the smallest cover of what is left.
  const std::vector<Term> primes = prime_implicants(minterms, full_mask);
  std::vector<Term> cover;
  std::vector<std::uint32_t> uncovered;
  for (auto minterm : minterms) {
    std::vector<Term> covering;
    for (const auto& prime : primes) {
      if (prime.covers(minterm)) covering.push_back(prime);
    }
    if (covering.size() == 1 && std::find(cover.begin(), cover.end(), covering.front()) == cover.end()) {
      cover.push_back(covering.front());
    }
  }
  for (auto minterm : minterms) {
    const bool covered =
        std::any_of(cover.begin(), cover.end(), [&](const Term& term) { return term.covers(minterm); });
    if (!covered) uncovered.push_back(minterm);
  }
  std::vector<Term> rest;
  std::vector<Term> chosen;
  bool found = false;
  search_cover(primes, uncovered, chosen, rest, found);
  cover.insert(cover.end(), rest.begin(), rest.end());

  // Order the terms by the first pin that they name, plain before inverted.
  auto key = [&](const Term& term) {
    std::vector<int> rank;
    for (std::size_t bit = 0; bit < names.size(); ++bit) {
      const std::uint32_t mask = 1U << bit;
      rank.push_back((term.care & mask) == 0 ? 2 : ((term.value & mask) != 0 ? 0 : 1));
    }
    return rank;
  };
  std::sort(cover.begin(), cover.end(), [&](const Term& a, const Term& b) { return key(a) < key(b); });

  // Write each product in parentheses with its pins in name order.
  std::ostringstream text;
  for (std::size_t index = 0; index < cover.size(); ++index) {
    if (index > 0) text << " | ";
    text << "(";
    bool first = true;
    for (std::size_t bit = 0; bit < names.size(); ++bit) {
      const std::uint32_t mask = 1U << bit;
      if ((cover[index].care & mask) == 0) continue;
      text << (first ? "" : " & ") << ((cover[index].value & mask) != 0 ? "" : "!") << names[bit];
      first = false;
    }
    text << ")";
  }
  return text.str();
}

double total_width_nm(const Transistor& device) { return device.width_nm * device.multiplier; }

std::vector<TransistorShift> transistor_shifts(const Subcircuit& cell, const Supplies& supplies,
                                               const std::vector<std::string>& inputs, double duty, double time_s) {
  std::vector<DeviceStress> stresses = device_stress(cell, supplies, inputs, duty);
  if (stresses.size() != cell.transistors.size())
    throw std::runtime_error("cell " + cell.name + ": the stress mapping did not cover every transistor");
  bti::TrapParameters parameters = bti::default_parameters();
  std::vector<TransistorShift> shifts;
  for (std::size_t i = 0; i < cell.transistors.size(); ++i) {
    const Transistor& device = cell.transistors[i];
    if (stresses[i].name != device.name)
      throw std::runtime_error("cell " + cell.name + ": stress of " + stresses[i].name + " found where " +
                               device.name + " was expected");
    shifts.push_back({&device, stresses[i],
                      bti::shift_moments(device.length_nm, total_width_nm(device), stresses[i].duty, time_s,
                                         parameters)});
  }
  return shifts;
}

}  // namespace jiwear
