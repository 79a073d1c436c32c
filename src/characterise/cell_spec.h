// Characterisation inputs
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/logic.h"

namespace folsa {

struct Corner {
    std::string name;
    std::string process;  // section of the kit's combined model library
    double vdd = 0;
    double temperature = 0;
};

// tech/corners: NAME PROCESS VDD TEMPERATURE, one corner a line
std::vector<Corner> load_corners(const std::string& path);

// tech/char.tables: input slews in ns and, per drive, loads in pF and the
// settling window in ns per pF of load
struct IndexTables {
    std::vector<double> slews_ns;
    std::map<std::string, std::vector<double>> loads_pf;
    std::map<std::string, double> window_ns_per_pf;

    // flip-flops: asynchronous arcs, and constraints and pulse widths
    std::vector<double> async_slews_ns;
    std::map<std::string, std::vector<double>> async_loads_pf;
    std::vector<double> constraint_slews_ns;
};

IndexTables load_index_tables(const std::string& path);

struct OutputFunction {
    std::string pin;
    Function function;
};

// A flip-flop's ff group: state on the rising edge of clock, and a clear
// and a preset that are each one active-low pin
struct FlipFlop {
    std::string state, state_inverse;  // IQ, IQ_N
    std::string clock, data;           // clocked_on and next_state pins
    std::string clear, preset;         // the active-low pins
    char clear_preset_var1 = 0, clear_preset_var2 = 0;  // IQ and IQ_N with both asserted, L or H
};

// cells/CELL.char with the ports of the extracted netlist and the LEF size
struct CellSpec {
    std::string name;
    std::string netlist_path;
    std::vector<std::string> ports;    // in the netlist's order
    std::vector<std::string> inputs;   // signal ports read by a function, in port order
    std::vector<OutputFunction> outputs;
    std::string drive;                 // empty for a cell with no outputs
    double area_um2 = 0;
    bool sequential = false;
    FlipFlop flip_flop;                // when sequential

    bool has_logic() const { return !outputs.empty(); }
    const OutputFunction* output(const std::string& pin) const;
};

CellSpec load_cell_spec(const std::string& char_path, const std::string& netlist_path, const std::string& lef_path);

bool is_supply_port(const std::string& port);

}  // namespace folsa
