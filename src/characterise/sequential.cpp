// Flip-flop characterisation

#include "characterise/sequential.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <functional>
#include <set>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace folsa {

namespace {

// trial timing
const double kFirstEdge = 50e-12;
const double kDelaySettle = 2.0e-9;
const double kConstraintSettle = 2.0e-9;
const double kStateHold = 1.0e-9;
const double kStateAfter = 0.5e-9;

// output bands: settled at a window's end, and working in a search trial
const double kSettledShare = 0.02;
const double kWorkingShare = 0.1;

// searches stop at this width or after this many steps
const double kResolution = 1e-12;
const int kWidenings = 4;
const int kBisections = 12;

// first brackets, where no neighbouring point has a result
const double kFirstConstraintLow = -0.3e-9;
const double kFirstConstraintHigh = 0.3e-9;
const double kFirstWidthLow = 5e-12;
const double kFirstWidthHigh = 0.5e-9;
const double kLeastWidth = 1e-12;

// Leakage runs at gmin 1e-15 S, as for the combinational cells.
const double kLeakageGmin = 1e-15;

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string node(const std::string& port) {
    if (port == "VPB") return "VPWR";
    if (port == "VNB") return "VGND";
    return port;
}

double ramp_of(double slew_ns) { return slew_ns * 1e-9 / 0.6; }

const double kSearchStep = 10e-12;

// the roles of a flip-flop's pins
struct Roles {
    std::string clock, data, clear, preset;  // inputs
    std::string q, q_n;                      // outputs of the state and of its inverse
};

Roles roles_of(const CellSpec& cell) {
    Roles roles;
    const auto& ff = cell.flip_flop;
    roles.clock = ff.clock;
    roles.data = ff.data;
    roles.clear = ff.clear;
    roles.preset = ff.preset;
    for (const auto& output : cell.outputs) (output.function.text() == ff.state ? roles.q : roles.q_n) = output.pin;
    return roles;
}

// the inputs of a state with clear and preset released
std::map<std::string, bool> released(const Roles& roles, bool clock, bool data) {
    return {{roles.clock, clock}, {roles.data, data}, {roles.clear, true}, {roles.preset, true}};
}

size_t state_index(const std::vector<FlopState>& states, const std::map<std::string, bool>& inputs, bool q,
                   const Roles& roles) {
    for (size_t i = 0; i < states.size(); ++i)
        if (states[i].inputs == inputs && states[i].outputs.at(roles.q) == q) return i;
    throw Error("no stored state for a trial's start");
}

// One input's waveform of one trial. Times are control-language expressions;
// a pulse returns to its first level after width.
struct Wave {
    enum Kind { constant, edge, pulse } kind = constant;
    double from = 0, to = 0;
    std::string start, width;
    double ramp = 0;
};

Wave constant_wave(double level) {
    Wave wave;
    wave.from = wave.to = level;
    return wave;
}

Wave edge_wave(double from, double to, const std::string& start, double ramp) {
    Wave wave;
    wave.kind = Wave::edge;
    wave.from = from;
    wave.to = to;
    wave.start = start;
    wave.ramp = ramp;
    return wave;
}

Wave pulse_wave(double from, double to, const std::string& start, const std::string& width, double ramp) {
    Wave wave = edge_wave(from, to, start, ramp);
    wave.kind = Wave::pulse;
    wave.width = width;
    return wave;
}

// Each source is a six-point PWL, so that alter keeps its length. A pulse
// narrower than its ramp becomes a triangle with the same 50 % width. The
// top of a pulse lasts 0.1 ps more than its width gives, because ngspice
// substitutes values with six digits and two equal times stop the run.
void write_waves(std::ostream& deck, const CellSpec& cell, const std::map<std::string, Wave>& waves) {
    for (size_t i = 0; i < cell.inputs.size(); ++i) {
        const std::string& input = cell.inputs[i];
        const Wave& wave = waves.at(input);
        std::string tag = "w" + std::to_string(i);
        std::string from = number(wave.from), to = number(wave.to);
        std::string points;
        if (wave.kind == Wave::constant) {
            points = "0 " + from + " 1 " + from + " 2 " + from + " 3 " + from + " 4 " + from + " 5 " + from;
        } else if (wave.kind == Wave::edge) {
            deck << "let " << tag << "a = " << wave.start << "\n";
            deck << "let " << tag << "b = " << tag << "a + " << number(wave.ramp) << "\n";
            points = "0 " + from + " $&" + tag + "a " + from + " $&" + tag + "b " + to + " 3 " + to + " 4 " + to +
                     " 5 " + to;
        } else {
            std::string ramp = number(wave.ramp);
            deck << "let " << tag << "a = " << wave.start << "\n";
            deck << "let " << tag << "w = " << wave.width << "\n";
            deck << "let " << tag << "f = " << tag << "w ge " << ramp << "\n";
            deck << "let " << tag << "x = " << tag << "f * " << ramp << " + (1 - " << tag << "f) * (" << ramp << " + "
                 << tag << "w) / 2\n";
            deck << "let " << tag << "h = " << tag << "f * (" << tag << "w - " << ramp << ") + 1e-13\n";
            deck << "let " << tag << "b = " << tag << "a + " << tag << "x\n";
            deck << "let " << tag << "c = " << tag << "b + " << tag << "h\n";
            deck << "let " << tag << "d = " << tag << "c + " << tag << "x\n";
            deck << "let " << tag << "p = " << from << " + (" << number(wave.to - wave.from) << ") * " << tag << "x / "
                 << ramp << "\n";
            points = "0 " + from + " $&" + tag + "a " + from + " $&" + tag + "b $&" + tag + "p $&" + tag + "c $&" +
                     tag + "p $&" + tag + "d " + from + " 5 " + from;
        }
        deck << "alter @v" << lower(input) << "[pwl] = [ " << points << " ]\n";
    }
}

// the deck's circuit: sources, cell, loads, and each state net held by
// .ic from the parameter st_N and seeded by .nodeset from ns_N
void write_circuit(std::ostream& deck, const CellSpec& cell, const Corner& corner, const std::string& models_path,
                   const std::vector<std::string>& nets, const std::string& title) {
    deck << "* " << cell.name << " at " << corner.name << ", " << title << ", written by folsa char\n";
    deck << ".lib \"" << models_path << "\" " << corner.process << "\n";
    deck << ".include \"" << cell.netlist_path << "\"\n";
    deck << ".temp " << number(corner.temperature) << "\n";
    deck << ".param vdd=" << number(corner.vdd) << "\n";
    for (size_t i = 0; i < nets.size(); ++i) deck << ".param st_" << i << "=0 ns_" << i << "=0\n";
    deck << "Vvpwr VPWR 0 {vdd}\n";
    deck << "Vvgnd VGND 0 0\n";
    for (const auto& input : cell.inputs) deck << "V" << input << " " << input << " 0 pwl(0 0 1 0 2 0 3 0 4 0 5 0)\n";
    deck << "Xcell";
    for (const auto& port : cell.ports) deck << " " << node(port);
    deck << " " << cell.name << "\n";
    for (const auto& output : cell.outputs) deck << "Cload_" << output.pin << " " << output.pin << " 0 1e-15\n";
    for (size_t i = 0; i < nets.size(); ++i) {
        std::string probe = cell.output(nets[i]) ? nets[i] : "xcell." + nets[i];
        deck << ".ic v(" << probe << ")={st_" << i << "}\n";
        deck << ".nodeset v(" << probe << ")={ns_" << i << "}\n";
    }
    deck << ".control\n";
    deck << "set num_threads=1\n";
}

std::string probe_of(const CellSpec& cell, const std::string& net) {
    return cell.output(net) ? net : "xcell." + net;
}

// the levels of a state, loaded by reset as the initial condition of a
// transient and the seed of an operating point
void write_state(std::ostream& deck, const std::vector<std::string>& values) {
    for (size_t i = 0; i < values.size(); ++i) deck << "alterparam st_" << i << "=" << values[i] << "\n";
    for (size_t i = 0; i < values.size(); ++i) deck << "alterparam ns_" << i << "=" << values[i] << "\n";
    deck << "reset\n";
}

void write_loads(std::ostream& deck, const CellSpec& cell, double load_pf) {
    for (const auto& output : cell.outputs) deck << "alter cload_" << lower(output.pin) << " = " << number(load_pf * 1e-12) << "\n";
}

std::map<std::string, Wave> held(const CellSpec& cell, const std::map<std::string, bool>& inputs, double vdd) {
    std::map<std::string, Wave> waves;
    for (const auto& input : cell.inputs) waves[input] = constant_wave(inputs.at(input) ? vdd : 0);
    return waves;
}

// delay, slew and settled level of one output after an edge of related
void write_output_measures(std::ostream& deck, const std::string& key, const std::string& related, bool related_rise,
                           const std::string& output, bool output_rise, double vdd, double stop, double step) {
    std::string out = lower(output);
    std::string related_edge = related_rise ? " rise=1" : " fall=1";
    std::string edge = output_rise ? " rise=1" : " fall=1";
    double from = output_rise ? 0.2 * vdd : 0.8 * vdd;
    double to = output_rise ? 0.8 * vdd : 0.2 * vdd;
    std::string after = " td=" + number(kFirstEdge);
    deck << "meas tran d_" << out << " trig v(" << related << ") val=" << number(vdd / 2) << after << related_edge
         << " targ v(" << output << ") val=" << number(vdd / 2) << after << edge << "\n";
    deck << "meas tran s_" << out << " trig v(" << output << ") val=" << number(from) << after << edge
         << " targ v(" << output << ") val=" << number(to) << after << edge << "\n";
    deck << "meas tran e_" << out << " find v(" << output << ") at=" << number(stop - step) << "\n";
    deck << "echo folsa value " << key << ":delay:" << output << " $&d_" << out << "\n";
    deck << "echo folsa value " << key << ":slew:" << output << " $&s_" << out << "\n";
    deck << "echo folsa value " << key << ":settled:" << output << " $&e_" << out << "\n";
}

// the window of a trial from its edge: the ramp, the settling time and the load's
double trial_length(double slew_ns, double load_pf, double window) {
    return ramp_of(slew_ns) + kDelaySettle + window * load_pf * 1e-9;
}

// One trial with fixed times: an edge of related at kFirstEdge switching
// both outputs. Every trial ends by destroying its plots, because ngspice
// slows down fivefold over a deck's thousand transients when it keeps them.
struct DelayTrial {
    double stop = 0, step = 0;
};

DelayTrial write_delay_trial(std::ostream& deck, const CellSpec& cell, const std::string& key,
                             const std::map<std::string, bool>& inputs, const std::string& related, bool related_rise,
                             const Roles& roles, bool q_rise, double slew_ns, double load_pf, double window, double vdd) {
    DelayTrial trial;
    double ramp = ramp_of(slew_ns);
    trial.stop = kFirstEdge + trial_length(slew_ns, load_pf, window);
    trial.step = output_step(load_pf, window);
    auto waves = held(cell, inputs, vdd);
    waves[related] = edge_wave(related_rise ? 0 : vdd, related_rise ? vdd : 0, number(kFirstEdge), ramp);
    deck << "echo folsa point " << key << "\n";
    write_loads(deck, cell, load_pf);
    write_waves(deck, cell, waves);
    deck << "tran " << number(trial.step) << " " << number(trial.stop) << " 0 " << number(trial.step) << "\n";
    write_output_measures(deck, key, related, related_rise, roles.q, q_rise, vdd, trial.stop, trial.step);
    write_output_measures(deck, key, related, related_rise, roles.q_n, !q_rise, vdd, trial.stop, trial.step);
    deck << "meas tran supply integ i(Vvpwr) from=" << number(kFirstEdge) << " to=" << number(trial.stop) << "\n";
    deck << "echo folsa value " << key << ":supply $&supply\n";
    deck << "destroy all\n";
    return trial;
}

// One trial of an input edge that leaves both outputs at their levels. The
// extremes of each output over the window show a glitch that settles back.
void write_pin_trial(std::ostream& deck, const CellSpec& cell, const std::string& key,
                       const std::map<std::string, bool>& inputs, const std::string& pin, bool rise, double slew_ns,
                       double load_pf, double window, double vdd) {
    double stop = kFirstEdge + trial_length(slew_ns, load_pf, window);
    double step = output_step(load_pf, window);
    auto waves = held(cell, inputs, vdd);
    waves[pin] = edge_wave(rise ? 0 : vdd, rise ? vdd : 0, number(kFirstEdge), ramp_of(slew_ns));
    deck << "echo folsa point " << key << "\n";
    write_loads(deck, cell, load_pf);
    write_waves(deck, cell, waves);
    deck << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n";
    for (const auto& output : cell.outputs) {
        std::string out = lower(output.pin);
        std::string window_text = " from=" + number(kFirstEdge) + " to=" + number(stop);
        deck << "meas tran hi_" << out << " max v(" << output.pin << ")" << window_text << "\n";
        deck << "meas tran lo_" << out << " min v(" << output.pin << ")" << window_text << "\n";
        deck << "echo folsa value " << key << ":highest:" << output.pin << " $&hi_" << out << "\n";
        deck << "echo folsa value " << key << ":lowest:" << output.pin << " $&lo_" << out << "\n";
    }
    deck << "meas tran supply integ i(Vvpwr) from=" << number(kFirstEdge) << " to=" << number(stop) << "\n";
    deck << "echo folsa value " << key << ":supply $&supply\n";
    deck << "destroy all\n";
}

// one search: constraint or width kinds share this shape
struct SearchKind {
    std::string name;        // key prefix, such as setup:D:rise
    std::string table;       // the table the result goes to, shared by the start states of a width
    std::string pin;         // constrained or pulsed pin
    std::string related;     // clock, or the pin itself for a width
    bool pin_rise = true;    // edge of the constrained pin, or the first edge of the pulse
    bool pulse = false;
    bool pin_first = true;   // setup and recovery: the pin's edge leads by the value
    size_t state = 0;        // start state
    bool expect_q = false;   // level of the state output when the cell works
    Criterion criterion = Criterion::push_out;
    std::string timed;       // the edge that the output delays run from
    bool timed_rise = true;
};

// the constraint or width far from the limit, where the outputs keep their
// usual delay: the edges or the pulse's edges kFar apart between their ramps
const double kFar = 2.0e-9;

double far_value(const SearchKind& kind, double pin_ramp, double related_ramp) {
    return kind.pulse ? kFar + pin_ramp : kFar + (pin_ramp + related_ramp) / 2;
}

// The trial of one candidate, held in the variable cand; sets pass. The far
// trial of a push-out search sets far_q and far_qn, the delays that the
// candidates are judged against. Delays are taken to each output's last
// crossing, and only where its level is right, because a failed measure
// stops the run. Each decision is made on the echoed values, so that
// read_flop_tables can judge the same numbers again.
void write_search_trial(std::ostream& deck, const CellSpec& cell, const SearchKind& kind, const FlopState& state,
                        const Roles& roles, const std::string& key, double pin_ramp, double related_ramp,
                        double load_pf, double window, double vdd, bool far) {
    auto waves = held(cell, state.inputs, vdd);
    double step = kSearchStep;
    double settle = kConstraintSettle + window * load_pf * 1e-9;
    double from = state.inputs.at(kind.pin) ? vdd : 0;
    double to = kind.pin_rise ? vdd : 0;
    if (kind.pulse) {
        waves[kind.pin] = pulse_wave(from, to, number(kFirstEdge), "$cand", pin_ramp);
        deck << "let stop = " << number(kFirstEdge) << " + $cand + " << number(pin_ramp) << " + " << number(settle)
             << "\n";
    } else {
        // offset of the pin's edge start from the related edge's start
        double base = related_ramp / 2 - pin_ramp / 2;
        deck << "let off = " << number(base) << (kind.pin_first ? " - " : " + ") << "$cand\n";
        deck << "let neg = off lt 0\n";
        deck << "let tr = " << number(kFirstEdge) << " - off * neg\n";
        deck << "let tp = " << number(kFirstEdge) << " + off * (1 - neg)\n";
        deck << "let endp = tp + " << number(pin_ramp) << "\n";
        deck << "let endr = tr + " << number(related_ramp) << "\n";
        deck << "let stop = endp * (endp ge endr) + endr * (endp lt endr) + " << number(settle) << "\n";
        waves[kind.pin] = edge_wave(from, to, "$&tp", pin_ramp);
        bool clock_level = state.inputs.at(kind.related);
        waves[kind.related] = edge_wave(clock_level ? vdd : 0, clock_level ? 0 : vdd, "$&tr", related_ramp);
    }
    write_waves(deck, cell, waves);
    deck << "let check = stop - " << number(step) << "\n";
    deck << "set stop = $&stop\n";
    deck << "set check = $&check\n";
    deck << "tran " << number(step) << " $stop 0 " << number(step) << "\n";

    // levels at the window's end
    double expect_q = kind.expect_q ? vdd : 0;
    double expect_q_n = kind.expect_q ? 0 : vdd;
    double band = kWorkingShare * vdd;
    std::string tag = far ? ":far" : ":$count";
    deck << "meas tran qend find v(" << roles.q << ") at=$check\n";
    deck << "meas tran qnend find v(" << roles.q_n << ") at=$check\n";
    deck << "set qend = $&qend\n";
    deck << "set qnend = $&qnend\n";
    deck << "let level = (abs($qend - " << number(expect_q) << ") lt " << number(band) << ") * (abs($qnend - "
         << number(expect_q_n) << ") lt " << number(band) << ")\n";
    deck << "set level = $&level\n";
    if (!far) deck << "echo folsa value " << key << ":at" << tag << " $cand\n";
    deck << "echo folsa value " << key << ":q" << tag << " $qend\n";
    deck << "echo folsa value " << key << ":qn" << tag << " $qnend\n";

    if (kind.criterion == Criterion::push_out) {
        // each output's delay from the timed edge
        std::string half = number(vdd / 2);
        std::string after = " td=" + number(kFirstEdge);
        std::string timed_edge = kind.timed_rise ? " rise=1" : " fall=1";
        deck << "set dq = 0\n";
        deck << "set dqn = 0\n";
        deck << "if $level = 1\n";
        deck << "meas tran dqm trig v(" << kind.timed << ") val=" << half << after << timed_edge << " targ v("
             << roles.q << ") val=" << half << after << (kind.expect_q ? " rise=last" : " fall=last") << "\n";
        deck << "meas tran dqnm trig v(" << kind.timed << ") val=" << half << after << timed_edge << " targ v("
             << roles.q_n << ") val=" << half << after << (kind.expect_q ? " fall=last" : " rise=last") << "\n";
        deck << "set dq = $&dqm\n";
        deck << "set dqn = $&dqnm\n";
        deck << "end\n";
        deck << "echo folsa value " << key << ":dq" << tag << " $dq\n";
        deck << "echo folsa value " << key << ":dqn" << tag << " $dqn\n";
        if (far) {
            deck << "set far_q = $dq\n";
            deck << "set far_qn = $dqn\n";
        } else {
            deck << "let ok = $level * ($dq le " << number(kPushOut) << " * $far_q) * ($dqn le " << number(kPushOut)
                 << " * $far_qn)\n";
        }
    } else {
        // each output's greatest departure from its rail
        std::string span = " from=" + number(kFirstEdge) + " to=$check";
        deck << "meas tran qtop max v(" << roles.q << ")" << span << "\n";
        deck << "meas tran qbottom min v(" << roles.q << ")" << span << "\n";
        deck << "meas tran qntop max v(" << roles.q_n << ")" << span << "\n";
        deck << "meas tran qnbottom min v(" << roles.q_n << ")" << span << "\n";
        deck << "let qaway = " << (kind.expect_q ? number(vdd) + " - qbottom" : std::string("qtop")) << "\n";
        deck << "let qnaway = " << (kind.expect_q ? std::string("qntop") : number(vdd) + " - qnbottom") << "\n";
        deck << "set qaway = $&qaway\n";
        deck << "set qnaway = $&qnaway\n";
        deck << "echo folsa value " << key << ":qaway" << tag << " $qaway\n";
        deck << "echo folsa value " << key << ":qnaway" << tag << " $qnaway\n";
        deck << "let ok = $level * ($qaway lt " << number(band) << ") * ($qnaway lt " << number(band) << ")\n";
    }
    if (!far) {
        deck << "set pass = $&ok\n";
        deck << "echo folsa value " << key << ":pass" << tag << " $pass\n";
        deck << "let count = $count + 1\n";
        deck << "set count = $&count\n";
    }
    deck << "destroy all\n";
}

// A search over one point: the far trial, where there is one, both ends of
// the bracket, up to kWidenings moves of the bracket toward the edge, then
// bisection down to kResolution or kBisections steps. The result is left
// in r_RESULT.
void write_search(std::ostream& deck, const std::string& key, const std::string& low, const std::string& high,
                  bool floor_at_least, const std::string& result, double far,
                  const std::function<void()>& far_trial, const std::function<void()>& trial) {
    deck << "echo folsa point " << key << "\n";
    if (far_trial) {
        deck << "set cand = " << number(far) << "\n";
        far_trial();
    }
    deck << "set count = 0\n";
    deck << "let lo = " << low << "\n";
    if (floor_at_least) deck << "let lo = lo * (lo gt " << number(kLeastWidth) << ") + " << number(kLeastWidth)
                             << " * (lo le " << number(kLeastWidth) << ")\n";
    deck << "set lo = $&lo\n";
    deck << "let hi = " << high << "\n";
    deck << "set hi = $&hi\n";
    deck << "set cand = $lo\n";
    trial();
    deck << "set plo = $pass\n";
    deck << "set cand = $hi\n";
    trial();
    deck << "set phi = $pass\n";

    // move the bracket while one end is on the wrong side
    deck << "repeat " << kWidenings << "\n";
    deck << "if $plo = 1\n";
    deck << "let span = 2 * ($hi - $lo)\n";
    deck << "set hi = $lo\n";
    deck << "set phi = 1\n";
    deck << "let lo = $lo - span\n";
    if (floor_at_least) deck << "let lo = lo * (lo gt " << number(kLeastWidth) << ") + " << number(kLeastWidth)
                             << " * (lo le " << number(kLeastWidth) << ")\n";
    deck << "set lo = $&lo\n";
    deck << "set cand = $lo\n";
    trial();
    deck << "set plo = $pass\n";
    deck << "else\n";
    deck << "if $phi = 0\n";
    deck << "let span = 2 * ($hi - $lo)\n";
    deck << "set lo = $hi\n";
    deck << "set plo = 0\n";
    deck << "let hi = $hi + span\n";
    deck << "set hi = $&hi\n";
    deck << "set cand = $hi\n";
    trial();
    deck << "set phi = $pass\n";
    deck << "end\n";
    deck << "end\n";
    deck << "end\n";

    // bisect
    deck << "repeat " << kBisections << "\n";
    deck << "let span = ($hi - $lo) * ($plo eq 0) * ($phi eq 1)\n";
    deck << "if span gt " << number(kResolution) << "\n";
    deck << "let mid = ($lo + $hi) / 2\n";
    deck << "set cand = $&mid\n";
    trial();
    deck << "if $pass = 1\n";
    deck << "set hi = $cand\n";
    deck << "else\n";
    deck << "set lo = $cand\n";
    deck << "end\n";
    deck << "end\n";
    deck << "end\n";
    deck << "set " << result << " = $hi\n";
    deck << "echo folsa value " << key << ":trials $count\n";
}

std::string point_key(const std::string& prefix, size_t first, size_t second) {
    return prefix + ":" + std::to_string(first) + ":" + std::to_string(second);
}

std::string result_name(const std::string& prefix, size_t first, size_t second) {
    std::string name = "r_" + prefix + "_" + std::to_string(first) + "_" + std::to_string(second);
    for (auto& c : name)
        if (!std::isalnum(static_cast<unsigned char>(c))) c = '_';
    return lower(name);
}

const std::vector<std::pair<bool, bool>> kClockData{{false, false}, {false, true}, {true, false}, {true, true}};

std::string side_text(const Roles& roles, size_t side) {
    return std::string(kClockData[side].first ? "" : "!") + roles.clock + "&" +
           (kClockData[side].second ? "" : "!") + roles.data;
}

// the kinds of search, in deck order
std::vector<SearchKind> search_kinds(const Roles& roles, const std::vector<FlopState>& states) {
    std::vector<SearchKind> kinds;
    // Outputs are timed from the rising clock, or from the falling edge of
    // clear or preset for their own pulses, as the arcs of the Liberty are.
    auto add = [&](const std::string& name, const std::string& pin, const std::string& related, bool pin_rise,
                   bool pulse, bool pin_first, size_t state, bool expect_q) {
        SearchKind kind;
        kind.name = name;
        kind.table = name;
        kind.pin = pin;
        kind.related = related;
        kind.pin_rise = pin_rise;
        kind.pulse = pulse;
        kind.pin_first = pin_first;
        kind.state = state;
        kind.expect_q = expect_q;
        bool asynchronous = pulse && pin != roles.clock;
        kind.timed = asynchronous ? pin : roles.clock;
        kind.timed_rise = !asynchronous;
        kind.criterion = name.rfind("removal:", 0) == 0 ? Criterion::rails : Criterion::push_out;
        kinds.push_back(kind);
    };
    auto forced = [&](const std::string& asserted, bool data) {
        auto inputs = released(roles, false, data);
        inputs[asserted] = false;
        return state_index(states, inputs, asserted == roles.preset, roles);
    };

    // data against the rising clock
    add("setup:rise", roles.data, roles.clock, true, false, true,
        state_index(states, released(roles, false, false), false, roles), true);
    add("setup:fall", roles.data, roles.clock, false, false, true,
        state_index(states, released(roles, false, true), true, roles), false);
    add("hold:rise", roles.data, roles.clock, true, false, false,
        state_index(states, released(roles, false, false), true, roles), false);
    add("hold:fall", roles.data, roles.clock, false, false, false,
        state_index(states, released(roles, false, true), false, roles), true);

    // release of clear and preset against the rising clock
    add("recovery:" + roles.clear, roles.clear, roles.clock, true, false, true, forced(roles.clear, true), true);
    add("removal:" + roles.clear, roles.clear, roles.clock, true, false, false, forced(roles.clear, true), false);
    add("recovery:" + roles.preset, roles.preset, roles.clock, true, false, true, forced(roles.preset, false), false);
    add("removal:" + roles.preset, roles.preset, roles.clock, true, false, false, forced(roles.preset, false), true);

    // Pulse widths from every start state that the pulse can meet, Q at the
    // level the pulse changes. The table takes the greatest at each point,
    // because the slowest start differs by pin, slew and corner.
    auto width = [&](const std::string& pin, bool high, size_t side, bool q_before, bool expect_q) {
        std::string table = "width:" + pin + (high ? ":high" : ":low");
        add(table + ":" + std::to_string(side), pin, pin, high, true, true,
            state_index(states, released(roles, kClockData[side].first, kClockData[side].second), q_before, roles),
            expect_q);
        kinds.back().table = table;
    };
    for (size_t side = 0; side < kClockData.size(); ++side) {
        bool clock = kClockData[side].first, data = kClockData[side].second;
        width(roles.clock, !clock, side, !data, data);
    }
    for (size_t side = 0; side < kClockData.size(); ++side) width(roles.clear, false, side, true, false);
    for (size_t side = 0; side < kClockData.size(); ++side) width(roles.preset, false, side, false, true);
    return kinds;
}

std::vector<std::string> voltage_values(const std::vector<double>& voltages) {
    std::vector<std::string> values;
    for (double voltage : voltages) values.push_back(number(voltage));
    return values;
}

std::vector<std::string> state_values(const FlopFirstResult& first, size_t state) {
    return voltage_values(first.voltages.at(state));
}

std::vector<std::string> stored_values(size_t nets, size_t state) {
    std::vector<std::string> values;
    for (size_t i = 0; i < nets; ++i) values.push_back("$s" + std::to_string(state) + "_" + std::to_string(i));
    return values;
}

const LeakageState& leakage_of(const std::vector<LeakageState>& leakage, const std::map<std::string, bool>& inputs,
                               const std::map<std::string, bool>& outputs) {
    for (const auto& state : leakage)
        if (state.inputs == inputs && state.outputs == outputs) return state;
    throw Error("no leakage state for an arc's end");
}

Table empty_table(const std::vector<double>& index_1, const std::vector<double>& index_2) {
    Table table;
    table.index_1 = index_1;
    table.index_2 = index_2;
    table.values.assign(index_1.size(), std::vector<double>(std::max<size_t>(index_2.size(), 1), 0));
    return table;
}

void check_level(double level, double expected, double share, double vdd, const std::string& what) {
    if (std::fabs(level - expected) > share * vdd)
        throw Error(what + " is at " + number(level) + " V, not " + number(expected) + " V");
}

// the slew index of an input: the asynchronous one for clear and preset
const std::vector<double>& pin_slews(const Roles& roles, const IndexTables& tables, const std::string& pin) {
    return pin == roles.clear || pin == roles.preset ? tables.async_slews_ns : tables.slews_ns;
}

// The energy of one input edge from the supply, less the end state's
// leakage over the window, after checking that no output left its level.
double pin_energy_of(const SpiceValues& values, const std::string& key, const CellSpec& cell, const FlopState& start,
                     const std::vector<LeakageState>& leakage, const std::string& pin, bool rise, double length,
                     double vdd) {
    for (const auto& output : cell.outputs) {
        double level = start.outputs.at(output.pin) ? vdd : 0;
        for (const char* extreme : {"highest", "lowest"})
            check_level(values.at(key + ":" + extreme + ":" + output.pin), level, kWorkingShare, vdd,
                        key + " (" + start.when + "): " + output.pin + " at its " + extreme);
    }
    auto end_inputs = start.inputs;
    end_inputs[pin] = rise;
    const auto& end = leakage_of(leakage, end_inputs, start.outputs);
    double energy = -vdd * values.at(key + ":supply") - end.power_nw * 1e-9 * length;
    if (!std::isfinite(energy)) throw Error(key + ": the supply energy is not a number");
    return energy;
}

std::string edge_name(bool rise) { return rise ? "rise" : "fall"; }

}  // namespace

std::vector<FlopState> flop_states(const CellSpec& cell) {
    Roles roles = roles_of(cell);
    const auto& ff = cell.flip_flop;
    std::vector<std::string> pins = cell.inputs;
    for (const auto& output : cell.outputs) pins.push_back(output.pin);

    std::vector<FlopState> states;
    for (unsigned bits = 0; bits < (1u << cell.inputs.size()); ++bits) {
        std::map<std::string, bool> inputs;
        for (size_t i = 0; i < cell.inputs.size(); ++i)
            inputs[cell.inputs[i]] = (bits >> (cell.inputs.size() - 1 - i)) & 1u;
        bool clear = !inputs.at(roles.clear), preset = !inputs.at(roles.preset);
        std::vector<std::pair<bool, bool>> levels;  // state output, inverse output
        if (clear && preset) levels.push_back({ff.clear_preset_var1 == 'H', ff.clear_preset_var2 == 'H'});
        else if (clear) levels.push_back({false, true});
        else if (preset) levels.push_back({true, false});
        else levels = {{false, true}, {true, false}};
        for (const auto& [q, q_n] : levels) {
            FlopState state;
            state.inputs = inputs;
            state.outputs = {{roles.q, q}, {roles.q_n, q_n}};
            std::map<std::string, bool> all = inputs;
            all.insert(state.outputs.begin(), state.outputs.end());
            state.when = when_text(pins, all);
            states.push_back(state);
        }
    }
    return states;
}

double search_result(const std::vector<SearchTrial>& trials, const std::string& what) {
    bool any_pass = false, any_fail = false;
    double least_pass = 0, greatest_fail = 0, low = 0, high = 0;
    for (size_t i = 0; i < trials.size(); ++i) {
        const auto& trial = trials[i];
        if (!std::isfinite(trial.at)) throw Error(what + ": trial " + std::to_string(i) + " has no value");
        low = i ? std::min(low, trial.at) : trial.at;
        high = i ? std::max(high, trial.at) : trial.at;
        if (trial.pass) {
            least_pass = any_pass ? std::min(least_pass, trial.at) : trial.at;
            any_pass = true;
        } else {
            greatest_fail = any_fail ? std::max(greatest_fail, trial.at) : trial.at;
            any_fail = true;
        }
    }
    if (trials.empty()) throw Error(what + ": no trial");
    if (!any_fail || !any_pass)
        throw Error(what + ": the bracket from " + number(low) + " to " + number(high) + " s does not hold the edge, every trial " +
                    (any_pass ? "works" : "fails"));
    if (!(greatest_fail < least_pass))
        throw Error(what + ": the cell fails at " + number(greatest_fail) + " s but works at " + number(least_pass) +
                    " s, below it");
    return least_pass;
}

bool trial_works(Criterion criterion, bool expect_q, const TrialOutcome& trial, const TrialOutcome& far, double vdd,
                 const std::string& what) {
    double band = kWorkingShare * vdd;
    auto right = [&](const TrialOutcome& outcome) {
        return std::fabs(outcome.q - (expect_q ? vdd : 0)) < band && std::fabs(outcome.q_n - (expect_q ? 0 : vdd)) < band;
    };
    for (double value : {trial.q, trial.q_n, trial.q_delay, trial.q_n_delay, trial.q_away, trial.q_n_away})
        if (!std::isfinite(value)) throw Error(what + ": a level, delay or departure is not a number");

    if (criterion == Criterion::rails) return right(trial) && trial.q_away < band && trial.q_n_away < band;

    if (!right(far))
        throw Error(what + ": far from the limit the outputs end at " + number(far.q) + " V and " + number(far.q_n) +
                    " V, not at their expected rails");
    if (!(far.q_delay > 0) || !(far.q_n_delay > 0) || !std::isfinite(far.q_delay) || !std::isfinite(far.q_n_delay))
        throw Error(what + ": far from the limit the delays " + number(far.q_delay) + " s and " +
                    number(far.q_n_delay) + " s are not positive");
    if (!right(trial)) return false;
    if (!(trial.q_delay > 0) || !(trial.q_n_delay > 0))
        throw Error(what + ": the delays " + number(trial.q_delay) + " s and " + number(trial.q_n_delay) +
                    " s are not positive");
    return trial.q_delay <= kPushOut * far.q_delay && trial.q_n_delay <= kPushOut * far.q_n_delay;
}

std::vector<size_t> pin_energy_starts(const CellSpec& cell, const std::vector<FlopState>& states,
                                      const std::string& pin, bool rise) {
    Roles roles = roles_of(cell);
    std::vector<size_t> starts;
    for (size_t k = 0; k < states.size(); ++k) {
        const FlopState& state = states[k];
        if (state.inputs.at(pin) == rise) continue;
        bool q = state.outputs.at(roles.q), q_n = state.outputs.at(roles.q_n);
        if (pin == roles.clock && state.inputs.at(roles.data) != q) continue;

        // the outputs after an edge of clear or preset
        if (pin == roles.clear || pin == roles.preset) {
            bool clear = !(pin == roles.clear ? rise : state.inputs.at(roles.clear));
            bool preset = !(pin == roles.preset ? rise : state.inputs.at(roles.preset));
            bool q_after = q, q_n_after = q_n;
            if (clear && preset) {
                q_after = cell.flip_flop.clear_preset_var1 == 'H';
                q_n_after = cell.flip_flop.clear_preset_var2 == 'H';
            } else if (clear) {
                q_after = false;
                q_n_after = true;
            } else if (preset) {
                q_after = true;
                q_n_after = false;
            }
            if (q_after != q || q_n_after != q_n) continue;
        }
        starts.push_back(k);
    }
    if (starts.empty()) throw Error("no state of " + cell.name + " lets a " + edge_name(rise) + " of " + pin +
                                    " leave the outputs alone");
    return starts;
}

size_t most_energy(const std::vector<double>& energies, const std::string& what) {
    if (energies.empty()) throw Error(what + ": no start state");
    size_t most = 0;
    for (size_t i = 0; i < energies.size(); ++i) {
        if (!std::isfinite(energies[i]))
            throw Error(what + ": energy " + number(energies[i]) + " J from start state " + std::to_string(i) +
                        " is not a number");
        if (energies[i] > energies[most]) most = i;
    }
    return most;
}

size_t slowest_side_state(const std::vector<double>& delays, const std::string& what) {
    if (delays.empty()) throw Error(what + ": no side state");
    size_t slowest = 0;
    for (size_t i = 0; i < delays.size(); ++i) {
        if (!std::isfinite(delays[i]) || !(delays[i] > 0))
            throw Error(what + ": delay " + number(delays[i]) + " s of side state " + std::to_string(i) +
                        " is not positive");
        if (delays[i] > delays[slowest]) slowest = i;
    }
    return slowest;
}

size_t widest_start(const std::vector<double>& widths, const std::string& what) {
    if (widths.empty()) throw Error(what + ": no start state");
    size_t widest = 0;
    for (size_t i = 0; i < widths.size(); ++i) {
        if (!std::isfinite(widths[i]) || !(widths[i] > 0))
            throw Error(what + ": width " + number(widths[i]) + " ns from start state " + std::to_string(i) +
                        " is not positive");
        if (widths[i] > widths[widest]) widest = i;
    }
    return widest;
}

std::vector<std::string> state_nets(const CellSpec& cell) {
    std::vector<std::string> nets;
    for (const auto& output : cell.outputs) nets.push_back(output.pin);
    std::istringstream in(read_file(cell.netlist_path));
    std::string line;
    bool inside = false;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        auto words = split_words(line);
        if (words.empty() || words[0][0] == '*') continue;
        std::string head = lower(words[0]);
        if (head == ".subckt") {
            inside = true;
            continue;
        }
        if (head == ".ends") break;
        if (!inside) continue;
        size_t count = 0;
        if (head[0] == 'x' || head[0] == 'm') count = 4;
        else if (head[0] == 'c' || head[0] == 'r') count = 2;
        else throw SourceError(cell.netlist_path, number_of_line, "cannot take the nets of element " + words[0]);
        if (words.size() < count + 2)
            throw SourceError(cell.netlist_path, number_of_line, "element " + words[0] + " has too few nodes");
        for (size_t i = 1; i <= count; ++i) {
            const std::string& net = words[i];
            bool port = std::find(cell.ports.begin(), cell.ports.end(), net) != cell.ports.end();
            if (port && !cell.output(net)) continue;
            if (std::find(nets.begin(), nets.end(), net) == nets.end()) nets.push_back(net);
        }
    }
    return nets;
}

std::string flop_first_deck(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                            const std::string& models_path) {
    Roles roles = roles_of(cell);
    auto states = flop_states(cell);
    auto nets = state_nets(cell);
    double vdd = corner.vdd;
    const auto& loads = tables.loads_pf.at(cell.drive);
    double window = tables.window_ns_per_pf.at(cell.drive);
    std::ostringstream deck;
    write_circuit(deck, cell, corner, models_path, nets, "states and side states");
    std::vector<std::string> zeros(nets.size(), "0");

    // write each state from a start with every net at 0: an asserted clear
    // or preset fixes it, and its release leaves the state stored
    double ramp = ramp_of(tables.slews_ns.front());
    write_state(deck, zeros);
    write_loads(deck, cell, loads.front());
    for (size_t k = 0; k < states.size(); ++k) {
        const FlopState& state = states[k];
        std::string key = "state:" + std::to_string(k);
        deck << "echo folsa point " << key << "\n";
        auto waves = held(cell, state.inputs, vdd);
        double stop = kStateHold;
        if (state.inputs.at(roles.clear) && state.inputs.at(roles.preset)) {
            std::string writer = state.outputs.at(roles.q) ? roles.preset : roles.clear;
            waves[writer] = edge_wave(0, vdd, number(kStateHold), ramp);
            stop = kStateHold + ramp + kStateAfter;
        }
        write_waves(deck, cell, waves);
        deck << "tran 1e-11 " << number(stop) << " 0 1e-11\n";
        for (size_t i = 0; i < nets.size(); ++i) {
            deck << "meas tran n" << i << " find v(" << probe_of(cell, nets[i]) << ") at=" << number(stop - 1e-12) << "\n";
            deck << "set s" << k << "_" << i << " = $&n" << i << "\n";
            deck << "echo folsa value " << key << ":" << i << " $&n" << i << "\n";
        }
        deck << "destroy all\n";
    }

    // Each state then seeds the leakage operating point at gmin 1e-15 S and
    // starts the trials that need it. The options are set back to ngspice's
    // defaults before the trials, because they outlive the operating point.
    double async_slew = tables.async_slews_ns.at(tables.async_slews_ns.size() / 2);
    double async_load = tables.async_loads_pf.at(cell.drive).at(tables.async_loads_pf.at(cell.drive).size() / 2);
    double cap_ramp = ramp_of(tables.slews_ns.at(tables.slews_ns.size() / 2));
    double width = cap_ramp + kDelaySettle;
    std::map<std::string, std::vector<size_t>> edge_starts;
    for (const auto& pin : cell.inputs)
        for (bool rise : {true, false})
            edge_starts[pin + ":" + edge_name(rise)] = pin_energy_starts(cell, states, pin, rise);
    for (size_t k = 0; k < states.size(); ++k) {
        const FlopState& state = states[k];
        std::string key = "leakage:" + std::to_string(k);
        deck << "echo folsa point " << key << "\n";
        write_state(deck, stored_values(nets.size(), k));
        deck << "option gmin=" << number(kLeakageGmin) << " abstol=1e-18\n";
        write_waves(deck, cell, held(cell, state.inputs, vdd));
        deck << "op\n";
        deck << "let power = -" << number(vdd) << "*i(Vvpwr)";
        for (const auto& input : cell.inputs)
            if (state.inputs.at(input)) deck << " - " << number(vdd) << "*i(V" << input << ")";
        deck << "\n";
        deck << "echo folsa value " << key << ":power $&power\n";
        for (const auto& output : cell.outputs)
            deck << "echo folsa value " << key << ":" << output.pin << " $&v(" << output.pin << ")\n";
        for (size_t i = 0; i < nets.size(); ++i)
            deck << "echo folsa value " << key << ":net:" << i << " $&v(" << probe_of(cell, nets[i]) << ")\n";
        deck << "option gmin=1e-12 abstol=1e-12\n";

        // side states of clear and preset at the middle point
        for (const auto& pin : {roles.clear, roles.preset}) {
            bool q_before = pin == roles.clear;
            for (size_t side = 0; side < kClockData.size(); ++side)
                if (k == state_index(states, released(roles, kClockData[side].first, kClockData[side].second),
                                     q_before, roles))
                    write_delay_trial(deck, cell, "side:" + pin + ":" + std::to_string(side), state.inputs, pin, false,
                                      roles, !q_before, async_slew, async_load, window, vdd);
        }

        // each input edge that leaves the outputs alone, at the middle slew
        for (const auto& pin : cell.inputs)
            for (bool rise : {true, false}) {
                const auto& starts = edge_starts.at(pin + ":" + edge_name(rise));
                if (std::find(starts.begin(), starts.end(), k) == starts.end()) continue;
                const auto& slews = pin_slews(roles, tables, pin);
                write_pin_trial(deck, cell, "pin:" + pin + ":" + edge_name(rise) + ":" + std::to_string(k),
                                state.inputs, pin, rise, slews.at(slews.size() / 2), loads.front(), window, vdd);
            }

        // input capacitance: each pin out and back at the middle slew, the outputs held
        for (const auto& pin : cell.inputs) {
            size_t start = pin == roles.preset ? state_index(states, released(roles, false, true), true, roles)
                                               : state_index(states, released(roles, false, false), false, roles);
            if (start != k) continue;
            std::string cap_key = "cap:" + pin;
            deck << "echo folsa point " << cap_key << "\n";
            write_loads(deck, cell, loads.front());
            auto waves = held(cell, state.inputs, vdd);
            bool high = state.inputs.at(pin);
            waves[pin] = pulse_wave(high ? vdd : 0, high ? 0 : vdd, number(kFirstEdge), number(width), cap_ramp);
            write_waves(deck, cell, waves);
            double second = kFirstEdge + width;
            double stop = second + cap_ramp + kDelaySettle;
            double step = output_step(loads.front(), window);
            deck << "tran " << number(step) << " " << number(stop) << " 0 " << number(step) << "\n";
            deck << "meas tran charge1 integ i(V" << pin << ") from=" << number(kFirstEdge) << " to=" << number(second)
                 << "\n";
            deck << "meas tran charge2 integ i(V" << pin << ") from=" << number(second) << " to=" << number(stop) << "\n";
            deck << "echo folsa value " << cap_key << ":charge1 $&charge1\n";
            deck << "echo folsa value " << cap_key << ":charge2 $&charge2\n";
            for (const auto& output : cell.outputs)
                deck << "meas tran e_" << lower(output.pin) << " find v(" << output.pin << ") at=" << number(stop - step)
                     << "\necho folsa value " << cap_key << ":settled:" << output.pin << " $&e_" << lower(output.pin)
                     << "\n";
            deck << "destroy all\n";
        }
    }
    deck << "echo folsa done\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

FlopFirstResult read_flop_first(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                                const SpiceValues& values) {
    Roles roles = roles_of(cell);
    FlopFirstResult first;
    first.nets = state_nets(cell);
    first.states = flop_states(cell);
    double vdd = corner.vdd;

    // stored states, each output at its level
    for (size_t k = 0; k < first.states.size(); ++k) {
        const FlopState& state = first.states[k];
        std::vector<double> voltages;
        for (size_t i = 0; i < first.nets.size(); ++i)
            voltages.push_back(values.at("state:" + std::to_string(k) + ":" + std::to_string(i)));
        for (size_t i = 0; i < cell.outputs.size(); ++i) {
            const std::string& pin = first.nets[i];
            check_level(voltages[i], state.outputs.at(pin) ? vdd : 0, kWorkingShare, vdd,
                        "state " + std::to_string(k) + " (" + state.when + ") after its writing transient: " + pin);
        }
        first.voltages.push_back(voltages);
    }

    // leakage, each output checked against the state before the figure is taken
    double total = 0;
    for (size_t k = 0; k < first.states.size(); ++k) {
        const FlopState& state = first.states[k];
        std::string key = "leakage:" + std::to_string(k);
        for (const auto& output : cell.outputs) {
            double level = values.at(key + ":" + output.pin);
            double expected = state.outputs.at(output.pin) ? vdd : 0;
            if (std::fabs(level - expected) > 0.1 * vdd)
                throw Error(key + " (" + state.when + "): " + output.pin + " is at " + number(level) +
                            " V in the operating point, the state gives " + number(expected) + " V");
        }
        std::vector<double> settled;
        for (size_t i = 0; i < first.nets.size(); ++i)
            settled.push_back(values.at(key + ":net:" + std::to_string(i)));
        first.settled.push_back(settled);
        LeakageState leakage;
        leakage.inputs = state.inputs;
        leakage.outputs = state.outputs;
        leakage.when = state.when;
        double power = values.at(key + ":power");
        if (std::fabs(power) < vdd * vdd * kLeakageGmin) power = 0;
        if (power < 0) throw Error(key + ": leakage power " + number(power) + " W is negative");
        leakage.power_nw = power * 1e9;
        total += leakage.power_nw;
        first.leakage.push_back(leakage);
    }
    first.cell_leakage_nw = total / first.states.size();

    // the slowest side state of each asynchronous arc
    for (const auto& pin : {roles.clear, roles.preset}) {
        bool q_rise = pin == roles.preset;
        for (const auto& output : {roles.q, roles.q_n}) {
            bool rise = output == roles.q ? q_rise : !q_rise;
            std::vector<double> delays;
            for (size_t side = 0; side < kClockData.size(); ++side) {
                std::string key = "side:" + pin + ":" + std::to_string(side);
                check_level(values.at(key + ":settled:" + output), rise ? vdd : 0, kSettledShare, vdd,
                            key + " (" + side_text(roles, side) + "): " + output + " when the window ends");
                delays.push_back(values.at(key + ":delay:" + output));
            }
            first.side_state[pin + ":" + output] = slowest_side_state(delays, "side state of " + pin + " to " + output);
        }
    }

    // the start state of each input edge with the most energy
    double window = tables.window_ns_per_pf.at(cell.drive);
    double load = tables.loads_pf.at(cell.drive).front();
    for (const auto& pin : cell.inputs)
        for (bool rise : {true, false}) {
            auto starts = pin_energy_starts(cell, first.states, pin, rise);
            const auto& slews = pin_slews(roles, tables, pin);
            double length = trial_length(slews.at(slews.size() / 2), load, window);
            std::vector<double> energies;
            for (size_t k : starts)
                energies.push_back(pin_energy_of(values, "pin:" + pin + ":" + edge_name(rise) + ":" + std::to_string(k),
                                                 cell, first.states[k], first.leakage, pin, rise, length, vdd));
            std::string name = pin + ":" + edge_name(rise);
            first.energy_state[name] = starts[most_energy(energies, "energy of a " + edge_name(rise) + " of " + pin)];
        }

    // input capacitance by charge over swing, the outputs unmoved
    for (const auto& pin : cell.inputs) {
        std::string key = "cap:" + pin;
        bool starts_high = pin == roles.clear || pin == roles.preset;
        for (const auto& output : cell.outputs) {
            double level = values.at(key + ":settled:" + output.pin);
            bool q_high = pin == roles.preset;
            bool expected = output.pin == roles.q ? q_high : !q_high;
            check_level(level, expected ? vdd : 0, kSettledShare, vdd, key + ": " + output.pin + " when the window ends");
        }
        double first_charge = values.at(key + ":charge1");
        double second_charge = values.at(key + ":charge2");
        PinCapacitance capacitance;
        double rise_charge = starts_high ? second_charge : first_charge;
        double fall_charge = starts_high ? first_charge : second_charge;
        capacitance.rise_pf = -rise_charge / vdd * 1e12;
        capacitance.fall_pf = fall_charge / vdd * 1e12;
        if (!(capacitance.rise_pf > 0) || !(capacitance.fall_pf > 0))
            throw Error("capacitance of " + pin + " is not positive");
        first.capacitance[pin] = capacitance;
    }
    return first;
}

std::string flop_table_deck(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                            const std::string& models_path, const FlopFirstResult& first) {
    Roles roles = roles_of(cell);
    const auto& states = first.states;
    double vdd = corner.vdd;
    const auto& loads = tables.loads_pf.at(cell.drive);
    const auto& async_loads = tables.async_loads_pf.at(cell.drive);
    double window = tables.window_ns_per_pf.at(cell.drive);
    std::ostringstream deck;
    write_circuit(deck, cell, corner, models_path, first.nets, "delay tables and constraints");

    // clock to outputs, each output edge from its own state
    for (bool q_rise : {true, false}) {
        size_t k = state_index(states, released(roles, false, q_rise), !q_rise, roles);
        write_state(deck, state_values(first, k));
        for (size_t s = 0; s < tables.slews_ns.size(); ++s)
            for (size_t l = 0; l < loads.size(); ++l)
                write_delay_trial(deck, cell, point_key(std::string("clock:") + (q_rise ? "rise" : "fall"), s, l),
                                  states[k].inputs, roles.clock, true, roles, q_rise, tables.slews_ns[s], loads[l],
                                  window, vdd);
    }

    // clear and preset to outputs, from each side state that an arc needs
    for (const auto& pin : {roles.clear, roles.preset}) {
        bool q_before = pin == roles.clear;
        std::set<size_t> sides{first.side_state.at(pin + ":" + roles.q), first.side_state.at(pin + ":" + roles.q_n)};
        for (size_t side : sides) {
            size_t k = state_index(states, released(roles, kClockData[side].first, kClockData[side].second), q_before,
                                   roles);
            write_state(deck, state_values(first, k));
            for (size_t s = 0; s < tables.async_slews_ns.size(); ++s)
                for (size_t l = 0; l < async_loads.size(); ++l)
                    write_delay_trial(deck, cell, point_key("async:" + pin + ":" + std::to_string(side), s, l),
                                      states[k].inputs, pin, false, roles, !q_before, tables.async_slews_ns[s],
                                      async_loads[l], window, vdd);
        }
    }

    // each input edge's own energy from its start state, at every slew of the pin
    for (const auto& pin : cell.inputs)
        for (bool rise : {true, false}) {
            size_t k = first.energy_state.at(pin + ":" + edge_name(rise));
            write_state(deck, state_values(first, k));
            const auto& pin_slew = pin_slews(roles, tables, pin);
            for (size_t s = 0; s < pin_slew.size(); ++s)
                write_pin_trial(deck, cell, point_key("energy:" + pin + ":" + edge_name(rise), s, 0),
                                states[k].inputs, pin, rise, pin_slew[s], loads.front(), window, vdd);
        }

    // Constraints and pulse widths, each point bracketed from its neighbour.
    // Their trials start from the state's operating point, because the
    // writing transient leaves stack nodes settling, and near the limit the
    // delay follows them (a few ps of recovery at ss_100C_1v60).
    const auto& slews = tables.constraint_slews_ns;
    double load = loads.front();
    for (const auto& kind : search_kinds(roles, states)) {
        write_state(deck, voltage_values(first.settled.at(kind.state)));
        write_loads(deck, cell, load);
        size_t rows = slews.size(), columns = kind.pulse ? 1 : slews.size();
        for (size_t i = 0; i < rows; ++i) {
            for (size_t j = 0; j < columns; ++j) {
                double pin_ramp = ramp_of(slews[i]);
                double related_ramp = kind.pulse ? pin_ramp : ramp_of(slews[j]);
                std::string key = point_key(kind.name, i, j);
                std::string low, high;
                if (i == 0 && j == 0) {
                    low = number(kind.pulse ? kFirstWidthLow : kFirstConstraintLow);
                    high = number(kind.pulse ? kFirstWidthHigh : kFirstConstraintHigh);
                } else {
                    std::string neighbour = j > 0 ? result_name(kind.name, i, j - 1) : result_name(kind.name, i - 1, 0);
                    double half = 10e-12 + 0.05 * (pin_ramp + related_ramp);
                    low = "$" + neighbour + " - " + number(half);
                    high = "$" + neighbour + " + " + number(half);
                }
                auto trial = [&](bool far) {
                    write_search_trial(deck, cell, kind, states[kind.state], roles, key, pin_ramp, related_ramp, load,
                                       window, vdd, far);
                };
                std::function<void()> far_trial;
                if (kind.criterion == Criterion::push_out) far_trial = [&]() { trial(true); };
                write_search(deck, key, low, high, kind.pulse, result_name(kind.name, i, j),
                             far_value(kind, pin_ramp, related_ramp), far_trial, [&]() { trial(false); });
            }
        }
    }
    deck << "echo folsa done\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

CellModel read_flop_tables(const CellSpec& cell, const Corner& corner, const IndexTables& tables,
                           const FlopFirstResult& first, const SpiceValues& values) {
    Roles roles = roles_of(cell);
    const auto& states = first.states;
    double vdd = corner.vdd;
    CellModel model;
    model.cell = cell;
    model.corner = corner;
    model.slews_ns = tables.slews_ns;
    model.loads_pf = tables.loads_pf.at(cell.drive);
    model.capacitance = first.capacitance;
    model.leakage = first.leakage;
    model.cell_leakage_nw = first.cell_leakage_nw;
    double window = tables.window_ns_per_pf.at(cell.drive);
    const auto& async_loads = tables.async_loads_pf.at(cell.drive);

    // one trial's delay, slew and energy into the tables of one output
    auto take = [&](const std::string& key, const std::string& where, const std::string& output, bool rise,
                    double slew_ns, double load_pf, const LeakageState& end, SequentialArc& arc, size_t s, size_t l) {
        double length = trial_length(slew_ns, load_pf, window);
        std::string what = where + " " + output + (rise ? " rise" : " fall") + ", slew " + number(slew_ns) +
                           " ns, load " + number(load_pf) + " pF";
        double delay = values.at(key + ":delay:" + output);
        double slew = values.at(key + ":slew:" + output);
        double settled = values.at(key + ":settled:" + output);
        check_level(settled, rise ? vdd : 0, kSettledShare, vdd, what + ": output when the window ends");
        if (!(delay > 0) || !(slew > 0))
            throw Error(what + ": delay " + number(delay) + " s or slew " + number(slew) + " s is not positive");
        double energy = -vdd * values.at(key + ":supply") - end.power_nw * 1e-9 * length - load_pf * 1e-12 * vdd * vdd;
        (rise ? arc.cell_rise : arc.cell_fall).values[s][l] = delay * 1e9;
        (rise ? arc.rise_transition : arc.fall_transition).values[s][l] = slew * 1e9;
        (rise ? arc.rise_power : arc.fall_power).values[s][l] = energy * 1e12;
    };
    auto make_arc = [&](const std::string& related, const std::string& output, const std::string& type,
                        const std::string& sense, bool reduced) {
        SequentialArc arc;
        arc.related = related;
        arc.output = output;
        arc.timing_type = type;
        arc.timing_sense = sense;
        arc.reduced = reduced;
        const auto& index_1 = reduced ? tables.async_slews_ns : tables.slews_ns;
        const auto& index_2 = reduced ? async_loads : model.loads_pf;
        for (Table* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition,
                             &arc.rise_power, &arc.fall_power})
            *table = empty_table(index_1, index_2);
        return arc;
    };

    // clock arcs
    std::map<std::string, SequentialArc> clock_arcs;
    for (const auto& output : {roles.q, roles.q_n}) {
        clock_arcs[output] = make_arc(roles.clock, output, "rising_edge", "non_unate", false);
        clock_arcs[output].rise = clock_arcs[output].fall = true;
    }
    for (bool q_rise : {true, false}) {
        std::string prefix = std::string("clock:") + (q_rise ? "rise" : "fall");
        auto end_inputs = released(roles, true, q_rise);
        const auto& end = leakage_of(first.leakage, end_inputs, {{roles.q, q_rise}, {roles.q_n, !q_rise}});
        for (size_t s = 0; s < tables.slews_ns.size(); ++s)
            for (size_t l = 0; l < model.loads_pf.size(); ++l) {
                std::string key = point_key(prefix, s, l);
                std::string where = "arc " + roles.clock + " to";
                take(key, where, roles.q, q_rise, tables.slews_ns[s], model.loads_pf[l], end, clock_arcs[roles.q], s, l);
                take(key, where, roles.q_n, !q_rise, tables.slews_ns[s], model.loads_pf[l], end, clock_arcs[roles.q_n],
                     s, l);
            }
    }

    // asynchronous arcs: preset raises the state output, clear lowers it
    std::map<std::string, SequentialArc> async_arcs;
    for (const auto& pin : {roles.clear, roles.preset}) {
        bool q_rise = pin == roles.preset;
        for (const auto& output : {roles.q, roles.q_n}) {
            bool rise = output == roles.q ? q_rise : !q_rise;
            std::string type = rise ? "preset" : "clear";
            SequentialArc arc = make_arc(pin, output, type, rise ? "negative_unate" : "positive_unate", true);
            (rise ? arc.rise : arc.fall) = true;
            size_t side = first.side_state.at(pin + ":" + output);
            auto end_inputs = released(roles, kClockData[side].first, kClockData[side].second);
            end_inputs[pin] = false;
            const auto& end = leakage_of(first.leakage, end_inputs, {{roles.q, q_rise}, {roles.q_n, !q_rise}});
            for (size_t s = 0; s < tables.async_slews_ns.size(); ++s)
                for (size_t l = 0; l < async_loads.size(); ++l)
                    take(point_key("async:" + pin + ":" + std::to_string(side), s, l),
                         "arc " + pin + " (" + side_text(roles, side) + ") to", output, rise,
                         tables.async_slews_ns[s], async_loads[l], end, arc, s, l);
            async_arcs[pin + ":" + output] = arc;
        }
    }
    for (const auto& output : {roles.q, roles.q_n}) {
        model.sequential_arcs.push_back(clock_arcs[output]);
        model.sequential_arcs.push_back(async_arcs[roles.preset + ":" + output]);
        model.sequential_arcs.push_back(async_arcs[roles.clear + ":" + output]);
    }

    // each input edge's own energy
    double pin_load = model.loads_pf.front();
    for (const auto& pin : cell.inputs) {
        const auto& pin_slew = pin_slews(roles, tables, pin);
        PinEnergy energy;
        for (bool rise : {true, false}) {
            Table& table = rise ? energy.rise_power : energy.fall_power;
            table.index_1 = pin_slew;
            table.values.assign(1, std::vector<double>(pin_slew.size(), 0));
            const FlopState& start = states.at(first.energy_state.at(pin + ":" + edge_name(rise)));
            for (size_t s = 0; s < pin_slew.size(); ++s) {
                double length = trial_length(pin_slew[s], pin_load, window);
                table.values[0][s] = pin_energy_of(values, point_key("energy:" + pin + ":" + edge_name(rise), s, 0),
                                                   cell, start, first.leakage, pin, rise, length, vdd) * 1e12;
            }
        }
        model.pin_energy[pin] = energy;
    }

    // An edge that switches the outputs leaves on their arcs what its input
    // edge does not carry, an equal share on each output. The clock switches
    // them on its rise, clear and preset on their fall.
    double shares = static_cast<double>(cell.outputs.size());
    for (auto& arc : model.sequential_arcs) {
        bool related_rise = arc.timing_type == "rising_edge";
        const Table& own = related_rise ? model.pin_energy.at(arc.related).rise_power
                                        : model.pin_energy.at(arc.related).fall_power;
        for (bool rise : {true, false}) {
            if (!(rise ? arc.rise : arc.fall)) continue;
            Table& table = rise ? arc.rise_power : arc.fall_power;
            for (size_t s = 0; s < table.values.size(); ++s)
                for (auto& value : table.values[s]) value = (value - own.values.at(0).at(s)) / shares;
        }
    }

    // searches
    const auto& slews = tables.constraint_slews_ns;
    std::map<std::string, Table> results;
    for (const auto& kind : search_kinds(roles, states)) {
        size_t columns = kind.pulse ? 1 : slews.size();
        Table table = empty_table(slews, kind.pulse ? std::vector<double>{} : slews);
        for (size_t i = 0; i < slews.size(); ++i)
            for (size_t j = 0; j < columns; ++j) {
                std::string key = point_key(kind.name, i, j);
                double count = values.at(key + ":trials");
                if (count != std::floor(count) || count < 2 || count > 2 + kWidenings + kBisections)
                    throw Error(key + ": " + number(count) + " trials is not a count the search can make");
                auto outcome = [&](const std::string& tag) {
                    TrialOutcome result;
                    result.q = values.at(key + ":q" + tag);
                    result.q_n = values.at(key + ":qn" + tag);
                    if (kind.criterion == Criterion::push_out) {
                        result.q_delay = values.at(key + ":dq" + tag);
                        result.q_n_delay = values.at(key + ":dqn" + tag);
                    } else {
                        result.q_away = values.at(key + ":qaway" + tag);
                        result.q_n_away = values.at(key + ":qnaway" + tag);
                    }
                    return result;
                };
                TrialOutcome far;
                if (kind.criterion == Criterion::push_out) far = outcome(":far");
                std::vector<SearchTrial> trials;
                for (int n = 0; n < static_cast<int>(count); ++n) {
                    std::string tag = ":" + std::to_string(n);
                    SearchTrial trial;
                    trial.at = values.at(key + ":at" + tag);
                    TrialOutcome read = outcome(tag);
                    trial.pass = trial_works(kind.criterion, kind.expect_q, read, far, vdd,
                                             key + ": trial " + std::to_string(n) + " at " + number(trial.at) + " s");
                    double judged = values.at(key + ":pass" + tag);
                    if (judged != (trial.pass ? 1 : 0))
                        throw Error(key + ": trial " + std::to_string(n) + " at " + number(trial.at) +
                                    " s was judged " + number(judged) + " in ngspice, against the levels " +
                                    number(read.q) + " V and " + number(read.q_n) + " V");
                    trials.push_back(trial);
                }
                table.values[i][j] = search_result(trials, key) * 1e9;
            }
        results[kind.name] = table;
    }

    // each width table at the greatest of its start states
    std::map<std::string, std::vector<std::string>> starts;
    for (const auto& kind : search_kinds(roles, states))
        if (kind.table != kind.name) starts[kind.table].push_back(kind.name);
    for (const auto& [name, kinds] : starts) {
        Table table = results.at(kinds.front());
        for (size_t i = 0; i < slews.size(); ++i) {
            std::vector<double> widths;
            for (const auto& kind : kinds) widths.push_back(results.at(kind).values.at(i).at(0));
            table.values[i][0] = widths[widest_start(widths, point_key(name, i, 0))];
        }
        results[name] = table;
    }

    // constraints in Liberty's shape: rise and fall by the constrained edge
    auto constraint = [&](const std::string& pin, const std::string& related, const std::string& type,
                          const std::string& rise_kind, const std::string& fall_kind) {
        Constraint item;
        item.pin = pin;
        item.related = related;
        item.timing_type = type;
        if (!rise_kind.empty()) {
            item.rise = true;
            item.rise_constraint = results.at(rise_kind);
        }
        if (!fall_kind.empty()) {
            item.fall = true;
            item.fall_constraint = results.at(fall_kind);
        }
        model.constraints.push_back(item);
    };
    constraint(roles.clock, roles.clock, "min_pulse_width", "width:" + roles.clock + ":high",
               "width:" + roles.clock + ":low");
    constraint(roles.data, roles.clock, "setup_rising", "setup:rise", "setup:fall");
    constraint(roles.data, roles.clock, "hold_rising", "hold:rise", "hold:fall");
    for (const auto& pin : {roles.clear, roles.preset}) {
        constraint(pin, roles.clock, "recovery_rising", "recovery:" + pin, "");
        constraint(pin, roles.clock, "removal_rising", "removal:" + pin, "");
        constraint(pin, pin, "min_pulse_width", "", "width:" + pin + ":low");
    }
    return model;
}

}  // namespace folsa
