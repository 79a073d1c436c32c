// folsa char

#include "characterise/char_command.h"

#include <stdexcept>

namespace folsa {

int characterise_command(const std::vector<std::string>&) { throw std::runtime_error("folsa char is not built yet"); }

}  // namespace folsa
