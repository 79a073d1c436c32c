// Verilog models from Liberty
#pragma once

#include <string>

#include "liberty/liberty_reader.h"

namespace folsa {

struct VerilogModel {
    std::string text;
    size_t arcs = 0;
};

// a functional model of one cell, with a path delay for each timing arc
VerilogModel verilog_model(const LibertyFile& file, const LibertyGroup& cell);

// a Liberty function as a Verilog expression over the given inputs
std::string verilog_expression(const std::string& function, const std::vector<std::string>& inputs,
                               const std::string& where);

}  // namespace folsa
