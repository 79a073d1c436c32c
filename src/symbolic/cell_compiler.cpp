// Symbolic cell compiler

#include "symbolic/cell_compiler.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>
#include <sstream>

#include "geometry/region.h"
#include "schematic/cdl.h"
#include "symbolic/expression.h"
#include "util/error.h"
#include "util/text.h"

namespace folsa {

namespace {

struct Statement {
    int line = 0;
    std::string keyword;
    std::vector<std::string> words;  // whitespace words, for the simple statements
    std::string rest;                // the text after the keyword
};

struct Port {
    std::string name;
    std::string direction;
    int line = 0;
    bool pinned = false;
};

std::string directory_of(const std::string& path) {
    auto slash = path.rfind('/');
    return slash == std::string::npos ? std::string(".") : path.substr(0, slash);
}

std::string stem_of(const std::string& path) {
    auto slash = path.rfind('/');
    std::string name = slash == std::string::npos ? path : path.substr(slash + 1);
    auto dot = name.rfind('.');
    return dot == std::string::npos ? name : name.substr(0, dot);
}

Layer wire_layer(const std::string& name, TokenStream& stream) {
    if (name == "poly") return Layer::poly;
    if (name == "li1") return Layer::li1;
    if (name == "met1") return Layer::met1;
    stream.fail("wires and rectangles are drawn on poly, li1 or met1, not '" + name + "'");
}

class Compiler {
public:
    Compiler(const std::string& path, const RuleTable& rules, const RowTemplate& row)
        : path_(path), rules_(rules), row_(row) {}

    CellLayout run();

private:
    void read_statements();
    void read_header();
    void draw_objects();
    void draw_row();
    void check_and_mark_devices();
    void check_contacts();
    void draw_implants();
    void draw_npc();
    void place_labels();

    TokenStream stream_for(const Statement& statement);
    void define_local(const Statement& statement);
    void keep_inside(const std::string& what, const Rect& rect, int line);
    void add(Layer layer, const Rect& rect, int line);
    long long rule(const std::string& name) const { return rules_.value(name); }

    std::string path_;
    const RuleTable& rules_;
    const RowTemplate& row_;
    Schematic schematic_;
    Context context_;
    std::vector<Statement> statements_;
    std::vector<Port> ports_;
    struct Gate {
        std::string device;
        Rect channel;
        int line;
    };
    std::vector<Gate> gates_;
    struct Pin {
        std::string port;
        long long x, y;
        int line;
    };
    std::vector<Pin> pins_;
    struct Contact {
        std::string kind;
        size_t cut;  // index of the licon in cell_.shapes
        int line;
    };
    std::vector<Contact> contacts_;
    std::vector<int> shape_lines_;
    CellLayout cell_;
};

void Compiler::read_statements() {
    std::istringstream in(read_file(path_));
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string text = strip_comment(line);
        auto words = split_words(text);
        if (words.empty()) continue;
        Statement statement;
        statement.line = number;
        statement.keyword = words[0];
        statement.words.assign(words.begin() + 1, words.end());
        statement.rest = text.substr(text.find(words[0]) + words[0].size());
        statements_.push_back(statement);
    }
}

void Compiler::read_header() {
    std::string schematic_path;
    bool have_cell = false, have_sites = false, have_schematic = false;
    for (const auto& s : statements_) {
        auto need = [&](size_t count) {
            if (s.words.size() != count)
                throw SourceError(path_, s.line, "'" + s.keyword + "' takes " + std::to_string(count) + " word(s)");
        };
        auto once = [&](bool& seen) {
            if (seen) throw SourceError(path_, s.line, "a second '" + s.keyword + "' statement");
            seen = true;
        };
        if (s.keyword == "cell") {
            once(have_cell);
            need(1);
            if (s.words[0] != stem_of(path_))
                throw SourceError(path_, s.line, "cell " + s.words[0] + " is in a file of another name");
            cell_.name = s.words[0];
        } else if (s.keyword == "schematic") {
            once(have_schematic);
            need(1);
            schematic_path = directory_of(path_) + "/" + s.words[0];
        } else if (s.keyword == "sites") {
            once(have_sites);
            need(1);
            long long sites = 0;
            if (!parse_int(s.words[0], sites) || sites < 1)
                throw SourceError(path_, s.line, "sites takes a positive count");
            cell_.sites = static_cast<int>(sites);
        } else if (s.keyword == "port") {
            need(2);
            const std::string& direction = s.words[1];
            if (direction != "input" && direction != "output" && direction != "inout")
                throw SourceError(path_, s.line, "a port is input, output or inout");
            for (const auto& p : ports_)
                if (p.name == s.words[0]) throw SourceError(path_, s.line, "port " + p.name + " is given twice");
            ports_.push_back({s.words[0], direction, s.line, false});
        } else if (s.keyword != "diff" && s.keyword != "tap" && s.keyword != "gate" && s.keyword != "contact" &&
                   s.keyword != "wire" && s.keyword != "rect" && s.keyword != "pin" && s.keyword != "let") {
            throw SourceError(path_, s.line, "unknown statement '" + s.keyword + "'");
        }
    }
    if (!have_cell) throw Error(path_ + ": no 'cell' statement");
    if (!have_sites) throw Error(path_ + ": no 'sites' statement");
    if (schematic_path.empty()) schematic_path = directory_of(path_) + "/" + cell_.name + ".cdl";

    // devices the kit has models for
    schematic_ = read_cdl(schematic_path, cell_.name);
    for (const auto& device : schematic_.devices)
        check_device_model(device, schematic_path, rule("diff.fet_width"), rule("diff.fet_width_sc"), rule("poly.width"));

    // the schematic's ports are the signal ports and the four supplies
    std::set<std::string> drawn{"VPWR", "VGND", "VPB", "VNB"};
    for (const auto& p : ports_) drawn.insert(p.name);
    std::set<std::string> wanted(schematic_.ports.begin(), schematic_.ports.end());
    for (const auto& name : wanted)
        if (!drawn.count(name)) throw Error(path_ + ": schematic port " + name + " has no 'port' statement");
    for (const auto& name : drawn)
        if (!wanted.count(name)) throw Error(path_ + ": port " + name + " is not in the schematic " + schematic_path);

    cell_.source = path_;
    cell_.site = row_.text("site.name");
    cell_.height = row_.number("height");
    cell_.width = cell_.sites * row_.number("site.width");
    context_.rules = &rules_;
    context_.row = &row_;
    context_.schematic = &schematic_;
    context_.cell_width = cell_.width;
    context_.grid_step = rule("mfg.grid");
    if (context_.grid_step <= 0) throw Error(rules_.path() + ": mfg.grid must be a positive step");
    context_.file = path_;
}

TokenStream Compiler::stream_for(const Statement& statement) {
    context_.line = statement.line;
    return TokenStream(tokenize(statement.rest, path_, statement.line), context_);
}

void Compiler::define_local(const Statement& s) {
    // let NAME = EXPRESSION
    auto equals = s.rest.find('=');
    if (s.words.size() < 3 || s.words[1] != "=" || equals == std::string::npos)
        throw SourceError(path_, s.line, "a local name is written 'let NAME = EXPRESSION'");
    const std::string& name = s.words[0];
    bool well_formed = std::isalpha(static_cast<unsigned char>(name[0])) &&
                       std::all_of(name.begin(), name.end(), [](char c) {
                           return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.';
                       });
    if (!well_formed) throw SourceError(path_, s.line, "'" + name + "' is not a name");
    long long anchor = 0;
    bool taken = rules_.has(name) || row_.has(name) || row_.anchor(name, anchor) || context_.lets.count(name) ||
                 is_function_name(name) || name == "left" || name == "right";
    if (taken) throw SourceError(path_, s.line, "the name '" + name + "' is taken");

    context_.line = s.line;
    TokenStream in(tokenize(s.rest.substr(equals + 1), path_, s.line), context_);
    long long value = in.expression();
    if (!in.at_end()) in.fail("unexpected text after the expression");
    context_.lets[name] = value;
}

std::string span_text(const char* axis, long long low, long long high) {
    return std::string(axis) + " = " + std::to_string(low) + " to " + std::to_string(high) + " nm";
}

std::string box_text(const Rect& rect) {
    return span_text("x", rect.x0, rect.x1) + ", " + span_text("y", rect.y0, rect.y1);
}

void Compiler::keep_inside(const std::string& what, const Rect& rect, int line) {
    std::string past = what + " at " + box_text(rect) + " reaches past the ";
    std::string cell = " of cell " + cell_.name;
    if (rect.x0 < 0) throw SourceError(path_, line, past + "left edge" + cell + " at x = 0");
    if (rect.x1 > cell_.width)
        throw SourceError(path_, line, past + "right edge" + cell + " at x = " + std::to_string(cell_.width) + " nm");
    if (rect.y0 < 0) throw SourceError(path_, line, past + "bottom edge" + cell + " at y = 0");
    if (rect.y1 > cell_.height)
        throw SourceError(path_, line, past + "top edge" + cell + " at y = " + std::to_string(cell_.height) + " nm");
}

void Compiler::add(Layer layer, const Rect& rect, int line) {
    if (rect.empty()) throw SourceError(path_, line, std::string("empty ") + layer_name(layer) + " shape");

    // Only the row's rails, well and implants may reach past the cell, so
    // every drawn shape is checked here.
    keep_inside(layer_name(layer), rect, line);
    cell_.shapes.push_back({layer, rect});
    shape_lines_.push_back(line);
}

void Compiler::draw_objects() {
    for (const auto& s : statements_) {
        if (s.keyword == "cell" || s.keyword == "schematic" || s.keyword == "sites" || s.keyword == "port") continue;
        if (s.keyword == "let") {
            define_local(s);
            continue;
        }
        TokenStream in = stream_for(s);
        auto word = [&](const char* what) {
            Token token = in.next();
            if (token.kind != Token::name) in.fail(std::string("expected ") + what);
            return token.text;
        };
        auto box = [&](const std::pair<long long, long long>& a, const std::pair<long long, long long>& b) {
            return Rect{std::min(a.first, b.first), std::min(a.second, b.second), std::max(a.first, b.first),
                        std::max(a.second, b.second)};
        };

        if (s.keyword == "diff" || s.keyword == "tap") {
            std::string type = word("n or p");
            if (type != "n" && type != "p") in.fail("a diffusion is n or p");
            auto a = in.point();
            auto b = in.point();
            Layer layer = s.keyword == "diff" ? (type == "n" ? Layer::ndiff : Layer::pdiff)
                                              : (type == "n" ? Layer::ntap : Layer::ptap);
            if (!in.at_end()) in.fail("unexpected text after the rectangle");
            add(layer, box(a, b), s.line);
        } else if (s.keyword == "gate") {
            std::string name = word("a device name");
            const Device* device = schematic_.find(name);
            if (!device) in.fail("device " + name + " is not in the schematic");
            auto at = in.point();
            if (!in.at_end()) in.fail("unexpected text after the gate's point");
            // a half-length off the grid puts the odd step on the right
            long long left = device->length_nm / 2 / context_.grid_step * context_.grid_step;
            Rect channel{at.first - left, at.second, at.first - left + device->length_nm, at.second + device->width_nm};
            long long endcap = rule("poly.endcap");
            add(Layer::poly, channel.grown(0, endcap), s.line);
            gates_.push_back({name, channel, s.line});
        } else if (s.keyword == "contact") {
            std::string kind = word("diff, tap, poly or mcon");
            auto at = in.point();
            bool horizontal = false;
            if (!in.at_end()) {
                std::string direction = word("h or v");
                if (direction != "h" && direction != "v") in.fail("a contact's direction is h or v");
                horizontal = direction == "h";
            }
            if (!in.at_end()) in.fail("unexpected text after the contact");
            auto along = [&](long long side, long long end) {
                return horizontal ? std::make_pair(end, side) : std::make_pair(side, end);
            };
            long long size = kind == "mcon" ? rule("mcon.w") : rule("licon.w");
            Rect cut = centred_square(at.first, at.second, size, context_.grid_step);
            if (kind == "diff" || kind == "tap") {
                auto li = along(0, rule("li.enc_licon_end"));
                add(Layer::licon, cut, s.line);
                contacts_.push_back({kind, cell_.shapes.size() - 1, s.line});
                add(Layer::li1, cut.grown(li.first, li.second), s.line);
            } else if (kind == "poly") {
                auto pad = along(rule("licon.poly_enc"), rule("licon.poly_enc_end"));
                auto li = along(0, rule("li.enc_licon_end"));
                add(Layer::licon, cut, s.line);
                contacts_.push_back({kind, cell_.shapes.size() - 1, s.line});
                add(Layer::poly, cut.grown(pad.first, pad.second), s.line);
                add(Layer::li1, cut.grown(li.first, li.second), s.line);
            } else if (kind == "mcon") {
                auto pad = along(rule("met1.enc_mcon"), rule("met1.enc_mcon_end"));
                add(Layer::mcon, cut, s.line);
                add(Layer::li1, cut, s.line);
                add(Layer::met1, cut.grown(pad.first, pad.second), s.line);
            } else {
                in.fail("a contact is diff, tap, poly or mcon, not '" + kind + "'");
            }
        } else if (s.keyword == "wire") {
            std::string layer_word = word("a layer");
            Layer layer = wire_layer(layer_word, in);
            long long width = layer == Layer::poly ? rule("poly.width") : layer == Layer::li1 ? rule("li.w") : rule("met1.w");
            if (in.peek().kind == Token::name && in.peek().text == "width") {
                in.next();
                long long fixed = in.expression();
                if (fixed % kFixedOne != 0) in.fail("wire width is not a whole number of nm");
                width = fixed / kFixedOne;
            }
            if (width % (2 * context_.grid_step) != 0)
                in.fail("wire width " + std::to_string(width) + " nm does not centre on the grid");
            std::vector<std::pair<long long, long long>> points;
            while (!in.at_end()) points.push_back(in.point());
            if (points.size() < 2) in.fail("a wire needs two points or more");
            for (size_t i = 1; i < points.size(); ++i) {
                auto a = points[i - 1], b = points[i];
                if (a.first != b.first && a.second != b.second) in.fail("wire segments run along x or y");
                add(layer, box(a, b).grown(width / 2, width / 2), s.line);
            }
        } else if (s.keyword == "rect") {
            std::string layer_word = word("a layer");
            Layer layer = wire_layer(layer_word, in);
            auto a = in.point();
            auto b = in.point();
            if (!in.at_end()) in.fail("unexpected text after the rectangle");
            add(layer, box(a, b), s.line);
        } else if (s.keyword == "pin") {
            std::string name = word("a port name");
            auto at = in.point();
            if (!in.at_end()) in.fail("unexpected text after the pin's point");
            pins_.push_back({name, at.first, at.second, s.line});
        }
    }
}

void Compiler::draw_row() {
    long long w = cell_.width, h = cell_.height;
    long long rail = row_.number("rail.width") / 2;
    long long li = row_.number("rail.li1.width") / 2;
    long long mcon = rule("mcon.w");
    long long grid = context_.grid_step;

    // boundary and standard-cell marker
    cell_.shapes.push_back({Layer::boundary, {0, 0, w, h}});
    cell_.shapes.push_back({Layer::areaid_sc, {0, 0, w, h}});

    // rails: met1 over li1, joined by mcon at every site
    for (long long edge : {0LL, h}) {
        cell_.shapes.push_back({Layer::met1, {0, edge - rail, w, edge + rail}});
        cell_.shapes.push_back({Layer::li1, {0, edge - li, w, edge + li}});
        for (long long x = row_.number("rail.mcon.offset"); x < w; x += row_.number("rail.mcon.pitch"))
            cell_.shapes.push_back({Layer::mcon, centred_square(x, edge, mcon, grid)});
    }

    // one well edge for every cell
    long long overhang = row_.number("overhang");
    cell_.shapes.push_back({Layer::nwell, {-overhang, row_.number("well.edge"), w + overhang, h + overhang}});
}

void Compiler::check_and_mark_devices() {
    std::set<std::string> drawn;
    for (const auto& gate : gates_) {
        const Device* device = schematic_.find(gate.device);
        if (drawn.count(gate.device)) throw SourceError(path_, gate.line, "gate " + gate.device + " is drawn twice");
        drawn.insert(gate.device);

        // the diffusion under the gate is exactly W across it
        Layer wanted = device->is_pfet() ? Layer::pdiff : Layer::ndiff;
        Region diffusion(cell_.rects(wanted));
        Rect column{gate.channel.x0, gate.channel.y0 - 1, gate.channel.x1, gate.channel.y1 + 1};
        Region under = diffusion.intersected(Region({column}));
        std::string kind = device->is_pfet() ? "p" : "n";
        std::string wanted_width = "W(" + gate.device + ") = " + std::to_string(device->width_nm) + " nm";
        long long covered = diffusion.intersected(Region({gate.channel})).area() / gate.channel.width();
        if (!diffusion.contains(gate.channel))
            throw SourceError(path_, gate.line,
                              "gate " + gate.device + " falls short: the " + kind + " diffusion under it is " +
                                  std::to_string(covered) + " nm across, not " + wanted_width);
        if (under.area() != gate.channel.width() * gate.channel.height())
            throw SourceError(path_, gate.line,
                              "the " + kind + " diffusion under gate " + gate.device + " is not exactly " +
                                  wanted_width + " across it");
        cell_.transistors.push_back({gate.device, device->gate, device->is_pfet(), gate.channel});
    }
    for (const auto& device : schematic_.devices)
        if (!drawn.count(device.name))
            throw Error(path_ + ": device " + device.name + " of the schematic has no gate");
}

void Compiler::check_contacts() {
    // Diffusion and tap contacts draw the same cut, so either may sit on
    // any diffusion. The whole cut must be over it, and DRC judges the
    // enclosure. A poly contact draws its own pad, so it is never over
    // nothing, but the NPC derived from it must stay in the cell.
    Region diffusion;
    for (Layer layer : {Layer::ndiff, Layer::pdiff, Layer::ntap, Layer::ptap})
        diffusion = diffusion.united(Region(cell_.rects(layer)));
    long long npc = rule("npc.enc_licon");
    for (const auto& contact : contacts_) {
        const Rect& cut = cell_.shapes[contact.cut].rect;
        if (contact.kind == "poly") {
            keep_inside("npc of this poly contact", cut.grown(npc, npc), contact.line);
        } else if (!diffusion.contains(cut)) {
            throw SourceError(path_, contact.line,
                              "contact " + contact.kind + " of cell " + cell_.name + ": its licon at " + box_text(cut) +
                                  " is not wholly over diffusion");
        }
    }
}

void Compiler::draw_implants() {
    long long w = cell_.width, h = cell_.height, well = row_.number("well.edge");
    long long margin = rule("sdm.enc_diff");
    long long overhang = row_.number("overhang");

    // Logic cells fill a band below the well edge with nsdm and one above
    // with psdm, past the row's edges. Taps reverse them, stop short of the
    // row's edges and move their edge one implant spacing up, so that no
    // implant corner of theirs meets a neighbour's.
    bool reversed = !cell_.rects(Layer::ptap).empty();
    long long edge = reversed ? well + rule("sdm.space") : well;
    Rect bands[2] = {{0, -overhang, w, edge}, {0, edge, w, h + overhang}};
    if (reversed) {
        bands[0].y0 = overhang;
        bands[1].y1 = h - overhang;
    }
    int kinds[2] = {0, 0};  // 1: nsdm, 2: psdm

    for (size_t i = 0; i < cell_.shapes.size(); ++i) {
        const Shape& shape = cell_.shapes[i];
        bool n_implant = shape.layer == Layer::ndiff || shape.layer == Layer::ntap;
        bool p_implant = shape.layer == Layer::pdiff || shape.layer == Layer::ptap;
        if (!n_implant && !p_implant) continue;
        int line = i < shape_lines_.size() ? shape_lines_[i] : 0;
        int band = (shape.rect.y0 + shape.rect.y1) / 2 < edge ? 0 : 1;
        if (!bands[band].contains(shape.rect.grown(margin, margin)))
            throw SourceError(path_, line,
                              std::string(layer_name(shape.layer)) +
                                  " must stay sdm.enc_diff inside its implant band and the cell's sides");
        int kind = n_implant ? 1 : 2;
        if (kinds[band] && kinds[band] != kind)
            throw SourceError(path_, line, "n and p diffusion share one implant band");
        int expected = reversed ? (band == 0 ? 2 : 1) : (band == 0 ? 1 : 2);
        if (kind != expected)
            throw SourceError(path_, line, std::string(layer_name(shape.layer)) + " is on the wrong side of the well edge");
        kinds[band] = kind;
    }
    for (int band = 0; band < 2; ++band)
        if (kinds[band]) cell_.shapes.push_back({kinds[band] == 1 ? Layer::nsdm : Layer::psdm, bands[band]});

    // high-Vt implant over the pull-ups
    bool any_pfet = false;
    long long enclosure = rule("hvtp.enc_pfet");
    for (const auto& t : cell_.transistors) {
        if (!t.pfet) continue;
        any_pfet = true;
        if (!Rect{0, well, w, h + overhang}.contains(t.channel.grown(enclosure, enclosure)))
            throw Error(path_ + ": pfet " + t.name + " must stay hvtp.enc_pfet inside the upper band and the cell");
    }
    if (any_pfet) cell_.shapes.push_back({Layer::hvtp, {0, well, w, h + overhang}});
}

void Compiler::draw_npc() {
    // NPC as Magic derives it: poly contacts grown, with small gaps closed
    Region diffusion;
    for (Layer layer : {Layer::ndiff, Layer::pdiff, Layer::ntap, Layer::ptap})
        diffusion = diffusion.united(Region(cell_.rects(layer)));
    Region cuts;
    for (const auto& cut : cell_.rects(Layer::licon))
        if (!diffusion.contains(cut)) cuts.add(cut);
    if (cuts.empty()) return;
    long long half_gap = rule("npc.space") / 2;
    Region npc = cuts.grown(rule("npc.enc_licon")).grown(half_gap).shrunk(half_gap);
    for (const auto& rect : npc.rects()) cell_.shapes.push_back({Layer::npc, rect});
}

void Compiler::place_labels() {
    long long w = cell_.width, h = cell_.height;
    long long rail = row_.number("rail.width") / 2;
    long long mark_size = rule("li.w");
    long long grid = context_.grid_step;
    long long x = row_.number("rail.mcon.offset");

    std::map<std::string, int> index;
    for (size_t i = 0; i < schematic_.ports.size(); ++i) index[schematic_.ports[i]] = static_cast<int>(i) + 1;

    // signal pins on li1 track crossings
    Region li1(cell_.rects(Layer::li1));
    long long tx0 = row_.number("track.x.offset"), tpx = row_.number("track.x.pitch");
    long long ty0 = row_.number("track.y.offset"), tpy = row_.number("track.y.pitch");
    long long tracks = row_.number("track.y.count");
    for (const auto& pin : pins_) {
        auto port = std::find_if(ports_.begin(), ports_.end(), [&](const Port& p) { return p.name == pin.port; });
        if (port == ports_.end()) throw SourceError(path_, pin.line, "pin " + pin.port + " has no 'port' statement");
        if (port->pinned) throw SourceError(path_, pin.line, "port " + pin.port + " is pinned twice");
        bool on_x = pin.x >= tx0 && (pin.x - tx0) % tpx == 0 && pin.x < w;
        bool on_y = pin.y >= ty0 && (pin.y - ty0) % tpy == 0 && (pin.y - ty0) / tpy < tracks;
        if (!on_x || !on_y) throw SourceError(path_, pin.line, "pin " + pin.port + " is not on a track crossing");
        Rect mark = centred_square(pin.x, pin.y, mark_size, grid);
        if (!li1.contains(mark)) throw SourceError(path_, pin.line, "pin " + pin.port + " is not on li1");
        port->pinned = true;
        cell_.labels.push_back({LabelLayer::li1, mark, pin.port, index[pin.port], port->direction, PortUse::signal});
    }
    for (const auto& port : ports_)
        if (!port.pinned) throw SourceError(path_, port.line, "port " + port.name + " has no pin");

    // supplies: rails on met1, bodies on the wells
    cell_.labels.push_back({LabelLayer::met1, {0, h - rail, w, h + rail}, "VPWR", index["VPWR"], "inout", PortUse::power});
    cell_.labels.push_back({LabelLayer::met1, {0, -rail, w, rail}, "VGND", index["VGND"], "inout", PortUse::ground});
    cell_.labels.push_back({LabelLayer::nwell, centred_square(x, h, mark_size, grid), "VPB", index["VPB"], "inout", PortUse::power});
    cell_.labels.push_back({LabelLayer::pwell, centred_square(x, 0, mark_size, grid), "VNB", index["VNB"], "inout", PortUse::ground});
    std::sort(cell_.labels.begin(), cell_.labels.end(),
              [](const Label& a, const Label& b) { return a.port_index < b.port_index; });
}

CellLayout Compiler::run() {
    read_statements();
    read_header();
    draw_objects();
    check_and_mark_devices();
    check_contacts();
    draw_implants();
    draw_npc();
    draw_row();
    place_labels();
    cell_.tap = cell_.transistors.empty() && (!cell_.rects(Layer::ntap).empty() || !cell_.rects(Layer::ptap).empty());
    return cell_;
}

}  // namespace

CellLayout compile_cell(const std::string& source_path, const RuleTable& rules, const RowTemplate& row) {
    return Compiler(source_path, rules, row).run();
}

}  // namespace folsa
