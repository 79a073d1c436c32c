// ngspice output reader
#pragma once

#include <map>
#include <string>

namespace folsa {

// The values that a deck echoes as `folsa value KEY NUMBER`. The deck
// marks each point with `folsa point KEY` and ends with `folsa done`.
struct SpiceValues {
    std::map<std::string, double> values;

    // the value of key, or an error naming it
    double at(const std::string& key) const;
};

// Reads ngspice's output. An error or warning line, a garbled folsa line, a
// value that is not a finite number, a repeated key or a missing end stops
// with a message that names context and the point being simulated.
SpiceValues read_spice_output(const std::string& text, const std::string& context);

}  // namespace folsa
