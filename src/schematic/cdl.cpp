// CDL schematic reader

#include "schematic/cdl.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace folsa {

namespace {

const char* kNfet = "sky130_fd_pr__nfet_01v8";
const char* kNarrowNfet = "sky130_fd_pr__special_nfet_01v8";
const char* kPfet = "sky130_fd_pr__pfet_01v8_hvt";

// The narrow nfet model has bins only for L from 0.15 um to under 0.18 um,
// so the longest narrow device is the last 5 nm step below 0.18 um.
const long long kNarrowNfetMaxLength = 175;

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// a size in um, as CDL writes it, to integer nm on the 5 nm grid
long long size_nm(const std::string& text, const std::string& path, int line) {
    std::string number = text;
    if (!number.empty() && (number.back() == 'u' || number.back() == 'U')) number.pop_back();
    char* end = nullptr;
    double um = std::strtod(number.c_str(), &end);
    if (number.empty() || *end != '\0' || !(um > 0))
        throw SourceError(path, line, "cannot read the size '" + text + "'");
    double nm = um * 1000.0;
    long long rounded = std::llround(nm);
    if (std::fabs(nm - rounded) > 1e-6 || rounded % 5 != 0)
        throw SourceError(path, line, "size " + text + " um is off the 5 nm grid");
    return rounded;
}

}  // namespace

bool Device::is_nfet() const { return model == kNfet || model == kNarrowNfet; }
bool Device::is_pfet() const { return model == kPfet; }

const Device* Schematic::find(const std::string& name) const {
    for (const auto& device : devices)
        if (device.name == name) return &device;
    return nullptr;
}

Schematic read_cdl(const std::string& path, const std::string& cell) {
    std::istringstream in(read_file(path));

    // join continuation lines, keeping the first line's number
    std::vector<std::pair<int, std::string>> statements;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            if (statements.empty()) throw SourceError(path, number, "continuation line with nothing to continue");
            statements.back().second += " " + line.substr(1);
            continue;
        }
        statements.push_back({number, line});
    }

    Schematic schematic;
    schematic.path = path;
    schematic.cell = cell;
    bool inside = false, found = false;
    for (const auto& [at, text] : statements) {
        auto words = split_words(text);
        if (words.empty()) continue;
        std::string keyword = lower(words[0]);
        if (keyword == ".subckt") {
            if (words.size() < 2) throw SourceError(path, at, ".subckt without a name");
            if (inside) throw SourceError(path, at, "nested .subckt");
            inside = words[1] == cell;
            if (inside) {
                if (found) throw SourceError(path, at, "cell " + cell + " is defined twice");
                found = true;
                schematic.ports.assign(words.begin() + 2, words.end());
            }
            continue;
        }
        if (keyword == ".ends") {
            inside = false;
            continue;
        }
        if (!inside) continue;
        if (keyword[0] != 'm')
            throw SourceError(path, at, "only MOS devices are expected in a cell, got '" + words[0] + "'");

        // M<name> d g s b model w= l= [more params]
        if (words.size() < 6) throw SourceError(path, at, "device line too short: '" + text + "'");
        Device device;
        device.name = words[0];
        device.drain = words[1];
        device.gate = words[2];
        device.source = words[3];
        device.body = words[4];
        device.model = words[5];
        device.line = at;
        for (size_t i = 6; i < words.size(); ++i) {
            auto equals = words[i].find('=');
            if (equals == std::string::npos) throw SourceError(path, at, "cannot read the parameter '" + words[i] + "'");
            std::string key = lower(words[i].substr(0, equals));
            std::string value = words[i].substr(equals + 1);
            if (key == "w") device.width_nm = size_nm(value, path, at);
            else if (key == "l") device.length_nm = size_nm(value, path, at);
        }
        if (!device.width_nm || !device.length_nm) throw SourceError(path, at, device.name + " needs w= and l=");
        if (schematic.find(device.name)) throw SourceError(path, at, "device " + device.name + " is given twice");
        schematic.devices.push_back(device);
    }
    if (inside) throw Error(path + ": .subckt " + cell + " has no .ends");
    if (!found) throw Error(path + ": no .subckt named " + cell);
    return schematic;
}

void check_device_model(const Device& device, const std::string& path, long long fet_width_nm,
                        long long fet_width_sc_nm, long long poly_width_nm) {
    auto size = [&] {
        std::ostringstream text;
        text << "W " << device.width_nm / 1000.0 << " um, L " << device.length_nm / 1000.0 << " um";
        return text.str();
    };
    auto refuse = [&](const std::string& why) {
        throw SourceError(path, device.line, device.name + " (" + device.model + ", " + size() + "): " + why);
    };

    if (device.length_nm < poly_width_nm) refuse("L is under the least gate length");
    if (device.model == kPfet) {
        if (device.width_nm < fet_width_nm) refuse("a pull-up must be at least the least transistor width wide");
    } else if (device.model == kNfet) {
        if (device.width_nm < fet_width_nm)
            refuse(std::string("an nfet this narrow has no ") + kNfet + " model; write it as " + kNarrowNfet);
    } else if (device.model == kNarrowNfet) {
        if (device.width_nm < fet_width_sc_nm) refuse("narrower than the least standard-cell transistor");
        if (device.width_nm >= fet_width_nm) refuse(std::string("as wide as an ordinary nfet; write it as ") + kNfet);
        if (device.length_nm > kNarrowNfetMaxLength)
            refuse("the narrow nfet model has no bin for this length (L must be 0.175 um or less); "
                   "make it at least 0.42 um wide or a stack of short devices");
    } else {
        refuse(std::string("the library uses only ") + kNfet + ", " + kNarrowNfet + " and " + kPfet);
    }
}

}  // namespace folsa
