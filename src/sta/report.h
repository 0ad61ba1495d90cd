// The timing report (architecture §7.5): each endpoint with its worst setup and hold slack and
// path, then the design's worst slack. The JSON holds the same data.
#pragma once
#include <ostream>
#include <string>

#include <nlohmann/json.hpp>

#include "sta/checks.h"

namespace arcdelay::sta {

// The files a report names.
struct ReportHeader {
  std::string top, library, verilog, sdc;
};

void write_report(std::ostream& out, const ReportHeader& header, const TimingResult& result,
                  const std::vector<std::string>& warnings);

nlohmann::json report_json(const ReportHeader& header, const TimingResult& result,
                           const std::vector<std::string>& warnings);

}  // namespace arcdelay::sta
