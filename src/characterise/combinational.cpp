// Combinational cell characterisation

#include "characterise/combinational.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "util/error.h"

namespace folsa {

namespace {

// input edge start and the settled band at each window's end
const double kFirstEdge = 50e-12;
const double kFixedSettle = 0.3e-9;
const double kSettledShare = 0.02;

// Leakage runs at gmin 1e-15 S. A supply current under gmin times VDD is
// no more than the current through the gmin conductances themselves, so it is
// not resolved and is written as no leakage.
const double kLeakageGmin = 1e-15;

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string node(const std::string& port) {
    if (port == "VPB") return "VPWR";
    if (port == "VNB") return "VGND";
    return port;
}

// every vector of the inputs, the first input as the most significant bit
std::vector<std::map<std::string, bool>> input_vectors(const std::vector<std::string>& inputs) {
    std::vector<std::map<std::string, bool>> vectors;
    for (unsigned bits = 0; bits < (1u << inputs.size()); ++bits) {
        std::map<std::string, bool> vector;
        for (size_t i = 0; i < inputs.size(); ++i) vector[inputs[i]] = (bits >> (inputs.size() - 1 - i)) & 1u;
        vectors.push_back(vector);
    }
    return vectors;
}

struct PointTimes {
    double ramp, first, second, stop, step;
};

PointTimes point_times(double slew_ns, double load_pf, double window_ns_per_pf) {
    PointTimes times;
    times.ramp = slew_ns * 1e-9 / 0.6;
    double edge = times.ramp + kFixedSettle + window_ns_per_pf * load_pf * 1e-9;
    times.first = kFirstEdge;
    times.second = times.first + edge;
    times.stop = times.second + edge;
    times.step = trial_step(times.ramp, load_pf, window_ns_per_pf);
    return times;
}

std::string point_key(const Arc& arc, size_t slew, size_t load) {
    return arc.key() + ":" + std::to_string(slew) + ":" + std::to_string(load);
}

std::string leakage_key(size_t state) { return "leakage:" + std::to_string(state); }

// a trigger or target on one edge of a node after a time
std::string crossing(const std::string& node_name, double level, bool rise, double after) {
    return "v(" + node_name + ") val=" + number(level) + " td=" + number(after) + (rise ? " rise=1" : " fall=1");
}

}  // namespace

double output_step(double load_pf, double window_ns_per_pf) {
    double edge = 20e-12 + load_pf * window_ns_per_pf * 1e-9 / 9;
    return std::min(std::max(edge / 15, 1e-12), 20e-12);
}

double trial_step(double ramp_s, double load_pf, double window_ns_per_pf) {
    return std::min(std::max(ramp_s / 20, 1e-12), output_step(load_pf, window_ns_per_pf));
}

std::vector<Arc> find_arcs(const CellSpec& cell) {
    std::vector<Arc> arcs;
    for (const auto& output : cell.outputs) {
        for (const auto& input : cell.inputs) {
            std::vector<std::string> others;
            for (const auto& pin : cell.inputs)
                if (pin != input) others.push_back(pin);
            for (auto side : input_vectors(others)) {
                side[input] = false;
                bool low = output.function.evaluate(side);
                side[input] = true;
                bool high = output.function.evaluate(side);
                if (low == high) continue;
                side.erase(input);
                arcs.push_back({input, output.pin, side, high});
                break;
            }
        }
    }
    return arcs;
}

std::string combinational_deck(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                               const std::string& models_path) {
    static const std::vector<double> no_loads;
    const auto& loads = cell.drive.empty() ? no_loads : tables.loads_pf.at(cell.drive);
    double window = cell.drive.empty() ? 0 : tables.window_ns_per_pf.at(cell.drive);
    double vdd = corner.vdd;
    std::ostringstream deck;

    // circuit
    deck << "* " << cell.name << " at " << corner.name << ", written by folsa char\n";
    deck << ".lib \"" << models_path << "\" " << corner.process << "\n";
    deck << ".include \"" << cell.netlist_path << "\"\n";
    deck << ".temp " << number(corner.temperature) << "\n";
    deck << ".param vdd=" << number(vdd) << " ramp=1e-10 t1=" << number(kFirstEdge) << " t2=1e-9 load=1e-15\n";
    for (const auto& input : cell.inputs) deck << ".param base_" << input << "=0 high_" << input << "=0\n";
    deck << "Vvpwr VPWR 0 {vdd}\n";
    deck << "Vvgnd VGND 0 0\n";
    for (const auto& input : cell.inputs)
        deck << "V" << input << " " << input << " 0 pwl(0 {base_" << input << "} {t1} {base_" << input
             << "} {t1+ramp} {high_" << input << "} {t2} {high_" << input << "} {t2+ramp} {base_" << input << "})\n";
    deck << "Xcell";
    for (const auto& port : cell.ports) deck << " " << node(port);
    deck << " " << cell.name << "\n";
    for (const auto& output : cell.outputs) deck << "Cload_" << output.pin << " " << output.pin << " 0 {load}\n";

    deck << ".control\n";
    deck << "set num_threads=1\n";

    // arcs: input up at t1, down at t2
    for (const auto& arc : find_arcs(cell)) {
        bool first_rise = arc.positive;
        for (size_t s = 0; s < tables.slews_ns.size(); ++s) {
            for (size_t l = 0; l < loads.size(); ++l) {
                PointTimes times = point_times(tables.slews_ns[s], loads[l], window);
                std::string key = point_key(arc, s, l);
                deck << "echo folsa point " << key << "\n";
                deck << "alterparam ramp=" << number(times.ramp) << "\n";
                deck << "alterparam t2=" << number(times.second) << "\n";
                deck << "alterparam load=" << number(loads[l] * 1e-12) << "\n";
                for (const auto& input : cell.inputs) {
                    bool switching = input == arc.input;
                    double base = switching ? 0 : (arc.side.at(input) ? vdd : 0);
                    double high = switching ? vdd : base;
                    deck << "alterparam base_" << input << "=" << number(base) << "\n";
                    deck << "alterparam high_" << input << "=" << number(high) << "\n";
                }
                deck << "reset\n";
                deck << "tran " << number(times.step) << " " << number(times.stop) << " 0 " << number(times.step)
                     << "\n";

                const std::string& in = arc.input;
                const std::string& out = arc.output;
                for (int edge = 1; edge <= 2; ++edge) {
                    bool input_rise = edge == 1;
                    bool output_rise = edge == 1 ? first_rise : !first_rise;
                    double start = edge == 1 ? times.first : times.second;
                    double end = edge == 1 ? times.second : times.stop;
                    std::string tag = std::to_string(edge);
                    double from = output_rise ? 0.2 * vdd : 0.8 * vdd;
                    double to = output_rise ? 0.8 * vdd : 0.2 * vdd;
                    deck << "meas tran delay" << tag << " trig " << crossing(in, vdd / 2, input_rise, start)
                         << " targ " << crossing(out, vdd / 2, output_rise, start) << "\n";
                    deck << "meas tran slew" << tag << " trig " << crossing(out, from, output_rise, start)
                         << " targ " << crossing(out, to, output_rise, start) << "\n";
                    deck << "meas tran supply" << tag << " integ i(Vvpwr) from=" << number(start)
                         << " to=" << number(end) << "\n";
                    deck << "meas tran input" << tag << " integ i(V" << in << ") from=" << number(start)
                         << " to=" << number(end) << "\n";
                    deck << "meas tran settled" << tag << " find v(" << out << ") at=" << number(end - times.step)
                         << "\n";
                    for (const char* name : {"delay", "slew", "supply", "input", "settled"})
                        deck << "echo folsa value " << key << ":" << name << tag << " $&" << name << tag << "\n";
                }
            }
        }
    }

    // leakage: one operating point per input vector at gmin 1e-15 S
    auto vectors = input_vectors(cell.inputs);
    for (size_t state = 0; state < vectors.size(); ++state) {
        std::string key = leakage_key(state);
        deck << "echo folsa point " << key << "\n";
        for (const auto& input : cell.inputs) {
            double level = vectors[state].at(input) ? vdd : 0;
            deck << "alterparam base_" << input << "=" << number(level) << "\n";
            deck << "alterparam high_" << input << "=" << number(level) << "\n";
        }
        deck << "reset\n";
        deck << "option gmin=" << number(kLeakageGmin) << " abstol=1e-18\n";
        deck << "op\n";
        deck << "let power = -" << number(vdd) << "*i(Vvpwr)";
        for (const auto& input : cell.inputs)
            if (vectors[state].at(input)) deck << " - " << number(vdd) << "*i(V" << input << ")";
        deck << "\n";
        deck << "echo folsa value " << key << ":power $&power\n";
        for (const auto& output : cell.outputs)
            deck << "echo folsa value " << key << ":" << output.pin << " $&v(" << output.pin << ")\n";
    }
    deck << "echo folsa done\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

CellModel read_combinational(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                             const SpiceValues& values) {
    CellModel model;
    model.cell = cell;
    model.corner = corner;
    model.slews_ns = tables.slews_ns;
    if (!cell.drive.empty()) model.loads_pf = tables.loads_pf.at(cell.drive);
    double window = cell.drive.empty() ? 0 : tables.window_ns_per_pf.at(cell.drive);
    double vdd = corner.vdd;

    // leakage, with each output checked against its function
    auto vectors = input_vectors(cell.inputs);
    double total = 0;
    for (size_t state = 0; state < vectors.size(); ++state) {
        std::string key = leakage_key(state);
        LeakageState leakage;
        leakage.inputs = vectors[state];
        leakage.when = cell.inputs.empty() ? "" : when_text(cell.inputs, vectors[state]);
        double power = values.at(key + ":power");
        if (std::fabs(power) < vdd * vdd * kLeakageGmin) power = 0;
        if (power < 0) throw Error(key + ": leakage power " + number(power) + " W is negative");
        leakage.power_nw = power * 1e9;
        for (const auto& output : cell.outputs) {
            double level = values.at(key + ":" + output.pin);
            double expected = output.function.evaluate(vectors[state]) ? vdd : 0;
            if (std::fabs(level - expected) > 0.1 * vdd)
                throw Error(key + " (" + leakage.when + "): " + output.pin + " is at " +
                            number(level) + " V, its function gives " + number(expected) + " V");
        }
        total += leakage.power_nw;
        model.leakage.push_back(leakage);
    }
    model.cell_leakage_nw = total / vectors.size();

    auto leakage_of = [&](const std::map<std::string, bool>& state) {
        for (const auto& leakage : model.leakage)
            if (leakage.inputs == state) return leakage.power_nw * 1e-9;
        throw Error("no leakage state for an arc's end");
    };

    // arcs
    size_t middle_slew = model.slews_ns.size() / 2;
    size_t middle_load = model.loads_pf.size() / 2;
    for (const auto& arc : find_arcs(cell)) {
        ArcModel arc_model;
        arc_model.arc = arc;
        for (Table* table : {&arc_model.cell_rise, &arc_model.cell_fall, &arc_model.rise_transition,
                             &arc_model.fall_transition, &arc_model.rise_power, &arc_model.fall_power}) {
            table->index_1 = model.slews_ns;
            table->index_2 = model.loads_pf;
            table->values.assign(model.slews_ns.size(), std::vector<double>(model.loads_pf.size(), 0));
        }
        auto high_state = arc.side;
        high_state[arc.input] = true;
        auto low_state = arc.side;
        low_state[arc.input] = false;

        for (size_t s = 0; s < model.slews_ns.size(); ++s) {
            for (size_t l = 0; l < model.loads_pf.size(); ++l) {
                std::string key = point_key(arc, s, l);
                PointTimes times = point_times(model.slews_ns[s], model.loads_pf[l], window);
                double load = model.loads_pf[l] * 1e-12;
                for (int edge = 1; edge <= 2; ++edge) {
                    std::string tag = std::to_string(edge);
                    bool output_rise = edge == 1 ? arc.positive : !arc.positive;
                    double length = edge == 1 ? times.second - times.first : times.stop - times.second;
                    double end_leakage = leakage_of(edge == 1 ? high_state : low_state);
                    std::string where = "arc " + arc.input + " to " + arc.output + " " +
                                        (output_rise ? "rise" : "fall") + ", slew " + number(model.slews_ns[s]) +
                                        " ns, load " + number(model.loads_pf[l]) + " pF";

                    double delay = values.at(key + ":delay" + tag);
                    double slew = values.at(key + ":slew" + tag);
                    double settled = values.at(key + ":settled" + tag);
                    double target = output_rise ? vdd : 0;
                    if (std::fabs(settled - target) > kSettledShare * vdd)
                        throw Error(where + ": output at " + number(settled) + " V when the window ends");
                    if (!(delay > 0) || !(slew > 0))
                        throw Error(where + ": delay " + number(delay) + " s or slew " + number(slew) +
                                    " s is not positive");

                    // internal energy: supply energy less leakage and, when the supply charges it, the load's C V^2
                    double energy = -vdd * values.at(key + ":supply" + tag) - end_leakage * length;
                    if (output_rise) energy -= load * vdd * vdd;

                    (output_rise ? arc_model.cell_rise : arc_model.cell_fall).values[s][l] = delay * 1e9;
                    (output_rise ? arc_model.rise_transition : arc_model.fall_transition).values[s][l] = slew * 1e9;
                    (output_rise ? arc_model.rise_power : arc_model.fall_power).values[s][l] = energy * 1e12;

                    // pin capacitance by charge over swing at the middle point
                    if (s == middle_slew && l == middle_load) {
                        double charge = values.at(key + ":input" + tag);
                        auto& capacitance = model.capacitance[arc.input];
                        if (edge == 1) capacitance.rise_pf = -charge / vdd * 1e12;
                        else capacitance.fall_pf = charge / vdd * 1e12;
                    }
                }
            }
        }
        model.arcs.push_back(arc_model);
    }
    for (const auto& [pin, capacitance] : model.capacitance)
        if (!(capacitance.rise_pf > 0) || !(capacitance.fall_pf > 0))
            throw Error("capacitance of " + pin + " is not positive");
    return model;
}

}  // namespace folsa
