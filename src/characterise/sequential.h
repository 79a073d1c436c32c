// Flip-flop characterisation
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/combinational.h"

namespace folsa {

// a settled state of a flip-flop: every input's level and each output's
struct FlopState {
    std::map<std::string, bool> inputs;
    std::map<std::string, bool> outputs;
    std::string when;  // inputs, then outputs
};

// every state the cell can hold, the first input as the most significant bit
std::vector<FlopState> flop_states(const CellSpec& cell);

// one trial of a search: the constraint or width tried, and whether the cell worked
struct SearchTrial {
    double at = 0;
    bool pass = false;
};

// The least value at which the cell worked. Every failing trial must lie
// below every passing one, and both kinds must be present: a search whose
// bracket never held the edge is an error, never an end of the bracket.
double search_result(const std::vector<SearchTrial>& trials, const std::string& what);

// How a search trial is judged. A push-out trial works when both outputs end
// near their expected rails and each output's delay from the timed edge is at
// most kPushOut over its delay in the same trial far from the constraint. A
// rails trial works when neither output leaves the band of its rail at all.
enum class Criterion { push_out, rails };

const double kPushOut = 1.1;

// what one trial gives: the outputs' levels at the window's end, each
// output's delay from the timed edge (push-out trials whose levels are
// right) and each output's greatest departure from its expected rail over
// the window (rails trials)
struct TrialOutcome {
    double q = 0, q_n = 0;
    double q_delay = 0, q_n_delay = 0;
    double q_away = 0, q_n_away = 0;
};

// Whether a trial works. The far trial of a push-out search must itself end
// at the expected levels with positive delays, and a trial whose levels are
// right must have positive delays, or the search is in error.
bool trial_works(Criterion criterion, bool expect_q, const TrialOutcome& trial, const TrialOutcome& far, double vdd,
                 const std::string& what);

// the index of the largest delay, or an error for a delay that is not positive
size_t slowest_side_state(const std::vector<double>& delays, const std::string& what);

// the index of the greatest width among a pulse's start states, or an
// error for a width that is missing or not positive
size_t widest_start(const std::vector<double>& widths, const std::string& what);

// The start states of an edge of pin that leaves both outputs at their
// levels. A clock edge also needs the data at the state output's level, so
// that the master holds the data: a change of the data is the data pin's own
// energy, whenever the master takes it.
std::vector<size_t> pin_energy_starts(const CellSpec& cell, const std::vector<FlopState>& states,
                                      const std::string& pin, bool rise);

// the index of the greatest energy, or an error for an energy that is missing
size_t most_energy(const std::vector<double>& energies, const std::string& what);

// what the first run gives: each state's net voltages, leakage, input
// capacitance, the side state of each asynchronous arc and the start state
// of each input edge's own energy
struct FlopFirstResult {
    std::vector<std::string> nets;  // state nets, outputs first
    std::vector<FlopState> states;
    std::vector<std::vector<double>> voltages;  // per state, per net
    std::vector<std::vector<double>> settled;   // the same at each state's operating point
    std::vector<LeakageState> leakage;
    double cell_leakage_nw = 0;
    std::map<std::string, PinCapacitance> capacitance;
    std::map<std::string, size_t> side_state;  // "PIN:OUTPUT" to a (clock, data) index, 0 to 3
    std::map<std::string, size_t> energy_state;  // "PIN:rise" or "PIN:fall" to a state index
};

// the nets of the extracted netlist whose voltages make a state: every net
// that is not an input or supply port
std::vector<std::string> state_nets(const CellSpec& cell);

// the first ngspice deck: states, leakage, capacitance and side states
std::string flop_first_deck(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                            const std::string& models_path);
FlopFirstResult read_flop_first(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                                const SpiceValues& values);

// the second deck: delay tables, constraints and pulse widths, each trial
// starting from a state of the first run
std::string flop_table_deck(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                            const std::string& models_path, const FlopFirstResult& first);
CellModel read_flop_tables(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                           const FlopFirstResult& first, const SpiceValues& values);

}  // namespace folsa
