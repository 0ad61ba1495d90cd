#include "common/error.h"

namespace arcdelay {

void fail_at(const std::string& file, int line, const std::string& msg) {
  if (line > 0) throw Error(file + ":" + std::to_string(line) + ": " + msg);
  throw Error(file + ": " + msg);
}

}  // namespace arcdelay
