// Combinational cell characterisation
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/cell_spec.h"
#include "spice/results.h"

namespace folsa {

// one input-to-output arc at one side state
struct Arc {
    std::string input, output;
    std::map<std::string, bool> side;  // levels of the other inputs
    bool positive = true;              // output follows the input
    std::string key() const { return input + ":" + output; }
};

struct Table {
    std::vector<double> index_1, index_2;
    std::vector<std::vector<double>> values;
};

struct ArcModel {
    Arc arc;
    Table cell_rise, cell_fall, rise_transition, fall_transition;
    Table rise_power, fall_power;  // internal energy, pJ
};

struct PinCapacitance {
    double rise_pf = 0, fall_pf = 0;
};

struct LeakageState {
    std::map<std::string, bool> inputs;
    std::map<std::string, bool> outputs;  // flip-flops only
    std::string when;  // empty for a cell with no inputs
    double power_nw = 0;
};

// a flip-flop's arc from a clock or an asynchronous pin to an output
struct SequentialArc {
    std::string related, output;
    std::string timing_type, timing_sense;  // rising_edge, preset or clear
    bool rise = false, fall = false;         // output edges the arc has
    bool reduced = false;                    // on the asynchronous index
    Table cell_rise, cell_fall, rise_transition, fall_transition;
    Table rise_power, fall_power;
};

// setup, hold, recovery, removal (constrained slew by related slew) or a
// minimum pulse width (related slew), rise and fall by the constrained edge
struct Constraint {
    std::string pin, related, timing_type;
    bool rise = false, fall = false;
    Table rise_constraint, fall_constraint;
};

// energy of an input's edges that leave the outputs alone, pJ, by the input's slew
struct PinEnergy {
    Table rise_power, fall_power;  // one row
};

struct CellModel {
    CellSpec cell;
    Corner corner;
    std::vector<double> slews_ns, loads_pf;
    std::vector<ArcModel> arcs;
    std::vector<SequentialArc> sequential_arcs;
    std::vector<Constraint> constraints;
    std::vector<std::string> notes;  // header remarks, such as a table shrunk for the budget
    std::map<std::string, PinCapacitance> capacitance;
    std::map<std::string, PinEnergy> pin_energy;  // flip-flops
    std::vector<LeakageState> leakage;
    double cell_leakage_nw = 0;
};

// the arcs of a cell: each input to each output it can toggle, at the
// first side state that lets it through
std::vector<Arc> find_arcs(const CellSpec& cell);

// The longest time step of a transient follows the output's edge, estimated
// from the load and the settling window, because an output can switch much
// faster than a slow input. A trial with an input ramp also takes a twentieth
// of the ramp where that is shorter. Both lie within 1 to 20 ps.
double output_step(double load_pf, double window_ns_per_pf);
double trial_step(double ramp_s, double load_pf, double window_ns_per_pf);

// the ngspice deck for one cell at one corner
std::string combinational_deck(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                               const std::string& models_path);

// the model from the values that the deck echoed
CellModel read_combinational(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                             const SpiceValues& values);

}  // namespace folsa
