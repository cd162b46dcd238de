// Netlists with gate-series shift sources
#pragma once

#include <map>
#include <string>

#include "jiwear/netlist.hpp"

namespace jiwear {

// Copies the netlist and puts a DC source VSH_<transistor> in series with every transistor's gate.
// nMOS: VSH_X gate sh_X (the device sees Vg - dV); pMOS: VSH_X sh_X gate (it sees Vg + dV).
// Transistors missing from shifts_v get 0 V.
void write_shifted_netlist(const std::string& source, const Subcircuit& cell, const std::map<std::string, double>& shifts_v,
                           const std::string& destination, const std::string& header_comment);

}  // namespace jiwear
