// folsa verilog and folsa merge

#include "liberty/liberty_commands.h"

#include <stdexcept>

namespace folsa {

int verilog_command(const std::vector<std::string>&) { throw std::runtime_error("folsa verilog is not built yet"); }

int merge_command(const std::vector<std::string>&) { throw std::runtime_error("folsa merge is not built yet"); }

}  // namespace folsa
