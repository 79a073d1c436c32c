// Flip-flop search and side-state tests

#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "characterise/sequential.h"
#include "spice/results.h"

namespace {

int failures = 0;

void check(bool ok, const std::string& name, const std::string& detail = "") {
    std::cout << (ok ? "ok: " : "FAIL: ") << name << (detail.empty() ? "" : " (" + detail + ")") << "\n";
    if (!ok) ++failures;
}

// the call must throw an error that holds words
void refuses(const std::string& name, const std::string& words, const std::function<void()>& call) {
    try {
        call();
        check(false, name, "no error");
    } catch (const std::exception& error) {
        std::string message = error.what();
        check(message.find(words) != std::string::npos, name, message);
    }
}

// the flip-flop of the library as a cell spec, outputs Q = IQ and Q_N = IQ_N
folsa::CellSpec flip_flop() {
    folsa::CellSpec cell;
    cell.name = "folsa_dfbbp_tg_1";
    cell.inputs = {"CLK", "D", "RESET_B", "SET_B"};
    cell.outputs = {{"Q", folsa::Function::parse("IQ")}, {"Q_N", folsa::Function::parse("IQ_N")}};
    cell.drive = "x1";
    cell.sequential = true;
    cell.flip_flop = {"IQ", "IQ_N", "CLK", "D", "RESET_B", "SET_B", 'L', 'L'};
    return cell;
}

// the start states of one edge, each as its when text
std::vector<std::string> starts(const folsa::CellSpec& cell, const std::string& pin, bool rise) {
    auto states = folsa::flop_states(cell);
    std::vector<std::string> names;
    for (size_t k : folsa::pin_energy_starts(cell, states, pin, rise)) names.push_back(states[k].when);
    return names;
}

bool holds(const std::vector<std::string>& names, const std::string& name) {
    for (const auto& each : names)
        if (each == name) return true;
    return false;
}

std::vector<folsa::SearchTrial> trials(const std::vector<std::pair<double, bool>>& list) {
    std::vector<folsa::SearchTrial> result;
    for (const auto& [at, pass] : list) result.push_back({at, pass});
    return result;
}

}  // namespace

int main() {
    using folsa::search_result;
    using folsa::slowest_side_state;

    // bisection: the least passing trial, whatever the order of the trials
    std::cout << "search results\n";
    check(search_result(trials({{-1e-10, false}, {2e-10, true}, {5e-11, true}, {2.5e-11, false}, {3.7e-11, true}}),
                        "edge") == 3.7e-11,
          "least passing trial above the greatest failing one");
    check(search_result(trials({{3e-10, true}, {1e-10, false}}), "edge") == 3e-10, "a bracket alone");

    // a bracket that does not hold the edge fails, never giving an end
    refuses("every trial passes", "does not hold the edge, every trial works", [] {
        search_result(trials({{-3e-10, true}, {3e-10, true}, {-9e-10, true}}), "setup:rise:0:0");
    });
    refuses("every trial fails", "does not hold the edge, every trial fails", [] {
        search_result(trials({{-3e-10, false}, {3e-10, false}, {1.5e-9, false}}), "hold:fall:1:2");
    });
    refuses("fail above a pass", "fails at 2e-10 s but works at 1e-10 s", [] {
        search_result(trials({{0, false}, {1e-10, true}, {2e-10, false}, {3e-10, true}}), "removal");
    });
    refuses("no trial", "no trial", [] { search_result({}, "width"); });
    refuses("a trial with no value", "trial 1 has no value", [] {
        search_result(trials({{0, false}, {std::numeric_limits<double>::quiet_NaN(), true}}), "width");
    });

    // push-out trials: each output's delay against its far value, levels first
    std::cout << "trial judgement\n";
    using folsa::Criterion;
    using folsa::TrialOutcome;
    using folsa::trial_works;
    const double vdd = 1.8;
    auto rising = [](double q_delay, double q_n_delay) {
        TrialOutcome outcome;
        outcome.q = 1.79;
        outcome.q_n = 0.01;
        outcome.q_delay = q_delay;
        outcome.q_n_delay = q_n_delay;
        return outcome;
    };
    TrialOutcome far = rising(4e-10, 3e-10);
    double over_q = std::nextafter(folsa::kPushOut * 4e-10, 1.0);
    double over_q_n = std::nextafter(folsa::kPushOut * 3e-10, 1.0);
    check(trial_works(Criterion::push_out, true, rising(folsa::kPushOut * 4e-10, folsa::kPushOut * 3e-10), far, vdd, "t"),
          "both delays at the limit work");
    check(!trial_works(Criterion::push_out, true, rising(over_q, 3e-10), far, vdd, "t"), "Q just past the limit fails");
    check(!trial_works(Criterion::push_out, true, rising(4e-10, over_q_n), far, vdd, "t"), "Q_N just past the limit fails");
    check(trial_works(Criterion::push_out, true, rising(4.3e-10, 3.2e-10), far, vdd, "t"), "both under their own limits");
    check(!trial_works(Criterion::push_out, true, rising(4e-10, 3.5e-10), far, vdd, "t"),
          "Q_N over its own limit but under Q's fails");
    check(!trial_works(Criterion::push_out, true, rising(4.5e-10, 3e-10), far, vdd, "t"), "Q over, Q_N under: fails");
    TrialOutcome lost = rising(0, 0);
    lost.q = 0.19;
    check(!trial_works(Criterion::push_out, true, lost, far, vdd, "t"), "Q 10 % short of its rail fails, with no delay");
    lost.q = 1.79;
    lost.q_n = 0.181;
    check(!trial_works(Criterion::push_out, true, lost, far, vdd, "t"), "Q_N just past its band fails, with no delay");
    TrialOutcome falling = rising(4e-10, 3e-10);
    falling.q = 0.01;
    falling.q_n = 1.79;
    check(trial_works(Criterion::push_out, false, falling, falling, vdd, "t"), "an expected low Q at its far delay works");
    check(!trial_works(Criterion::push_out, true, falling, far, vdd, "t"), "a low Q where a high one is expected fails");
    refuses("far trial at the wrong level", "far from the limit the outputs end at 0.01 V", [&] {
        trial_works(Criterion::push_out, true, rising(4e-10, 3e-10), falling, vdd, "setup:rise:1:1: trial 2");
    });
    refuses("far delay of zero", "far from the limit the delays 4e-10 s and 0 s are not positive", [&] {
        trial_works(Criterion::push_out, true, rising(4e-10, 3e-10), rising(4e-10, 0), vdd, "hold:fall:0:0");
    });
    refuses("negative delay at the right level", "the delays -1e-11 s and 3e-10 s are not positive", [&] {
        trial_works(Criterion::push_out, true, rising(-1e-11, 3e-10), far, vdd, "width:CLK:low:0:0:0");
    });
    refuses("delay that is no number", "is not a number", [&] {
        trial_works(Criterion::push_out, true, rising(std::numeric_limits<double>::quiet_NaN(), 3e-10), far, vdd, "t");
    });

    // rails trials: no output may leave the band of its rail
    auto staying = [](double q_away, double q_n_away) {
        TrialOutcome outcome;
        outcome.q = 0.002;
        outcome.q_n = 1.799;
        outcome.q_away = q_away;
        outcome.q_n_away = q_n_away;
        return outcome;
    };
    double band = 0.1 * vdd;
    TrialOutcome none;
    check(trial_works(Criterion::rails, false, staying(std::nextafter(band, 0.0), 0.01), none, vdd, "t"),
          "Q just inside its band works");
    check(!trial_works(Criterion::rails, false, staying(band, 0.01), none, vdd, "t"), "Q at 10 % of its swing fails");
    check(!trial_works(Criterion::rails, false, staying(0.01, band), none, vdd, "t"), "Q_N at 10 % of its swing fails");
    check(!trial_works(Criterion::rails, false, staying(0.5, 0.01), none, vdd, "t"), "Q away, Q_N home: fails");
    check(!trial_works(Criterion::rails, false, staying(0.01, 0.5), none, vdd, "t"), "Q home, Q_N away: fails");
    check(!trial_works(Criterion::rails, true, staying(0.01, 0.01), none, vdd, "t"), "ending at the other rails fails");

    // side states: the largest delay, placed first, last and between
    std::cout << "side states\n";
    check(slowest_side_state({1e-10, 2e-10, 3e-10, 4e-10}, "rising") == 3, "slowest last");
    check(slowest_side_state({4e-10, 3e-10, 2e-10, 1e-10}, "falling") == 0, "slowest first");
    check(slowest_side_state({2e-10, 5e-10, 1e-10, 3e-10}, "between") == 1, "slowest second");
    check(slowest_side_state({2e-10, 3e-10, 5e-10, 1e-10}, "between") == 2, "slowest third");
    refuses("a delay that is not positive", "is not positive", [] { slowest_side_state({3e-10, 0, 2e-10, 1e-10}, "zero"); });
    refuses("a delay that is no number", "is not positive", [] {
        slowest_side_state({3e-10, std::numeric_limits<double>::quiet_NaN(), 2e-10, 1e-10}, "nan");
    });
    refuses("no side state", "no side state", [] { slowest_side_state({}, "none"); });

    // pulse widths: the greatest over the start states, placed first, last and between
    std::cout << "pulse width start states\n";
    using folsa::widest_start;
    check(widest_start({0.2125, 0.3124}, "width:CLK:low:0:0") == 1, "widest of two, last");
    check(widest_start({0.3124, 0.2125}, "width:CLK:low:0:0") == 0, "widest of two, first");
    check(widest_start({0.1810, 0.1811, 0.1805, 0.1790}, "width:RESET_B:low:1:0") == 1, "widest second, 0.1 ps apart");
    check(widest_start({0.1790, 0.1805, 0.1811, 0.1810}, "width:RESET_B:low:1:0") == 2, "widest third, 0.1 ps apart");
    check(widest_start({0.2525, 0.1, 0.1, 0.1}, "width:SET_B:low:2:0") == 0, "widest first of four");
    check(widest_start({0.1, 0.1, 0.1, 0.2525}, "width:SET_B:low:2:0") == 3, "widest last of four");
    refuses("a width that is missing", "start state 2 is not positive", [] {
        widest_start({0.2, 0.3, std::numeric_limits<double>::quiet_NaN(), 0.1}, "width:RESET_B:low:0:0");
    });
    refuses("a width of zero", "start state 0 is not positive", [] { widest_start({0, 0.3}, "width:CLK:high:0:0"); });
    refuses("a negative width", "start state 1 is not positive", [] { widest_start({0.3, -1e-3}, "width:CLK:high:0:0"); });
    refuses("no start state", "no start state", [] { widest_start({}, "width:SET_B:low:0:0"); });

    // start states of the input edges that leave the outputs alone
    std::cout << "input edge starts\n";
    auto cell = flip_flop();
    auto clock_rise = starts(cell, "CLK", true);
    check(clock_rise.size() == 5, "clock rise: five states with D at Q", std::to_string(clock_rise.size()));
    check(holds(clock_rise, "!CLK&D&RESET_B&SET_B&Q&!Q_N"), "clock rise holding a 1");
    check(!holds(clock_rise, "!CLK&D&RESET_B&SET_B&!Q&Q_N"), "clock rise that captures is left out");
    check(!holds(clock_rise, "!CLK&!D&RESET_B&!SET_B&Q&!Q_N"), "clock rise against a set master is left out");
    check(starts(cell, "CLK", false).size() == 5, "clock fall: five states with D at Q");
    check(starts(cell, "D", true).size() == 10, "data rise: every state with D low");
    auto clear_fall = starts(cell, "RESET_B", false);
    check(clear_fall.size() == 4 && holds(clear_fall, "CLK&D&RESET_B&SET_B&!Q&Q_N"), "clear fall with Q already low");
    check(!holds(clear_fall, "CLK&D&RESET_B&!SET_B&Q&!Q_N"), "clear fall under a set is left out");
    auto clear_rise = starts(cell, "RESET_B", true);
    check(clear_rise.size() == 4 && !holds(clear_rise, "!CLK&!D&!RESET_B&!SET_B&!Q&!Q_N"),
          "clear release with set released, never from both asserted");
    auto preset_fall = starts(cell, "SET_B", false);
    check(preset_fall.size() == 4 && holds(preset_fall, "!CLK&!D&RESET_B&SET_B&Q&!Q_N"), "set fall with Q already high");

    // the start state with the most energy
    using folsa::most_energy;
    check(most_energy({1.2e-14, 2.5e-14}, "CLK:rise") == 1, "most energy last");
    check(most_energy({2.5e-14, 1.2e-14}, "CLK:rise") == 0, "most energy first");
    check(most_energy({-3e-16, -1e-16, -2e-16}, "D:rise") == 1, "most of three negative energies");
    refuses("an energy that is not a number", "start state 1 is not a number", [] {
        most_energy({1e-14, std::numeric_limits<double>::quiet_NaN()}, "D:fall");
    });
    refuses("no energy", "no start state", [] { most_energy({}, "SET_B:fall"); });

    // the output reader stops on garbled and missing values of a search
    std::cout << "search output\n";
    refuses("garbled trial value", "setup:rise:0:0:at:3 is not a number", [] {
        folsa::read_spice_output("folsa point setup:rise:0:0\nfolsa value setup:rise:0:0:at:3 1.2.3e-10\nfolsa done\n",
                                 "folsa_dfbbp_tg_1 at tt_025C_1v80");
    });
    refuses("trial without a value", "setup:rise:0:0:q:3 has no value", [] {
        folsa::read_spice_output("folsa point setup:rise:0:0\nfolsa value setup:rise:0:0:q:3\nfolsa done\n",
                                 "folsa_dfbbp_tg_1 at tt_025C_1v80");
    });
    refuses("missing trial", "missing measurement setup:rise:0:0:pass:2", [] {
        auto values = folsa::read_spice_output("folsa value setup:rise:0:0:pass:1 1\nfolsa done\n", "ff");
        values.at("setup:rise:0:0:pass:2");
    });

    // time steps: the input ramp's or the output edge's, whichever is shorter
    std::cout << "time steps\n";
    auto near = [](double step, double expected) { return std::fabs(step - expected) < 1e-16; };
    double edge_1ff = (20e-12 + 1e-3 * 60 * 1e-9 / 9) / 15;
    check(near(folsa::output_step(1e-3, 60), edge_1ff), "output edge at 1 fF and 60 ns/pF");
    check(near(folsa::output_step(5e-4, 120), edge_1ff), "the same edge at 0.5 fF and 120 ns/pF");
    check(near(folsa::trial_step(0.3e-9 / 0.6, 1e-3, 60), edge_1ff), "a slow ramp into 1 fF takes the edge's step");
    check(near(folsa::trial_step(0.03e-9 / 0.6, 0.3, 60), 2.5e-12), "a fast ramp into 300 fF takes the ramp's step");
    check(near(folsa::trial_step(0.01e-9 / 0.6, 1e-3, 60), 1e-12), "1 ps at the least");
    check(near(folsa::trial_step(1.2e-9 / 0.6, 0.3, 60), 20e-12), "20 ps at the most");

    std::cout << (failures ? "FAIL: " + std::to_string(failures) + " checks failed\n" : "all checks passed\n");
    return failures ? 1 : 0;
}
