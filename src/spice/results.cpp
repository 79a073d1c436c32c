// ngspice output reader

#include "spice/results.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <regex>
#include <sstream>

#include "util/error.h"
#include "util/text.h"

namespace folsa {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// ngspice reports trouble in free text; any of these words stops the run
bool is_trouble(const std::string& line) {
    // BSIM4 warns of a negative eta0 in some bins of the kit's ss section; the model stays valid
    static const std::regex kit_eta0("^Warning: Eta0 = -[0-9.eE+-]+ is negative\\.$");
    if (std::regex_match(line, kit_eta0)) return false;
    std::string text = lower(line);
    for (const char* word : {"error", "warning", "failed", "fatal", "abort", "too small", "singular",
                             "no such", "not available", "could not", "cannot", "can't", "unknown"})
        if (text.find(word) != std::string::npos) return true;
    return false;
}

}  // namespace

double SpiceValues::at(const std::string& key) const {
    auto found = values.find(key);
    if (found == values.end()) throw Error("missing measurement " + key);
    return found->second;
}

SpiceValues read_spice_output(const std::string& text, const std::string& context) {
    SpiceValues result;
    std::istringstream in(text);
    std::string line;
    std::string point = "setup";
    bool done = false;
    int number = 0;

    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto where = [&]() { return context + ", " + point + ", output line " + std::to_string(number); };
        auto words = split_words(line);

        if (!words.empty() && words[0] == "folsa") {
            if (done) throw Error(where() + ": output after the end: " + line);
            if (words.size() == 3 && words[1] == "point") {
                point = words[2];
            } else if (words.size() == 2 && words[1] == "done") {
                done = true;
            } else if (words.size() == 4 && words[1] == "value") {
                char* end = nullptr;
                double value = std::strtod(words[3].c_str(), &end);
                if (*end != '\0' || !std::isfinite(value))
                    throw Error(where() + ": " + words[2] + " is not a number: " + line);
                if (!result.values.emplace(words[2], value).second)
                    throw Error(where() + ": " + words[2] + " is given twice");
            } else if (words.size() == 3 && words[1] == "value") {
                throw Error(where() + ": " + words[2] + " has no value: " + line);
            } else {
                throw Error(where() + ": cannot read: " + line);
            }
            continue;
        }
        if (is_trouble(line)) throw Error(where() + ": ngspice: " + line);
    }
    if (!done) throw Error(context + ", " + point + ": ngspice stopped before the end of the deck");
    return result;
}

}  // namespace folsa
