// Liberty writer: one library per corner, with the kit header's units, thresholds and conditions.
#pragma once

#include "kit/liberty_header.hpp"
#include "liberty/model.hpp"
#include "report/provenance.hpp"

#include <optional>

#include <string>
#include <vector>

namespace headtail {

struct LibraryInfo {
    std::string name;        // headtail_typ_1p20V_25C
    std::string generator;   // command that wrote it
    std::string run;         // run name
    // input edge of the arcs with a shaped input, in seconds against slew and share of the swing,
    // empty where every input was a ramp
    Table2D driver_waveform;
    std::optional<InputDigest> inputs;   // none where the run's inputs held uncommitted changes
};

// Name of the normalized_driver_waveform that the shaped input pins refer to
constexpr const char* driver_waveform_name = "input_edge";

// Cells whose models missed are not written. An arc with a shaped input needs the driver waveform.
std::string liberty_text(const LibraryInfo& info, const LibertyHeader& header, const std::vector<CellModel>& cells);

}  // namespace headtail
