// Liberty writer: one library per corner, with the kit header's units, thresholds and conditions.
#pragma once

#include "kit/liberty_header.hpp"
#include "liberty/model.hpp"

#include <string>
#include <vector>

namespace headtail {

struct LibraryInfo {
    std::string name;        // headtail_typ_1p20V_25C
    std::string generator;   // command that wrote it
    std::string run;         // run name
};

// Cells whose models missed are not written.
std::string liberty_text(const LibraryInfo& info, const LibertyHeader& header, const std::vector<CellModel>& cells);

}  // namespace headtail
