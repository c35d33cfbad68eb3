// Paths into the process kit under $PDK_ROOT.
#pragma once

#include <string>

namespace headtail {

struct Kit {
    std::string name;       // ihp-sg13g2
    std::string pdk_root;   // from $PDK_ROOT
    std::string root;       // pdk_root/name

    std::string stdcell_liberty(const std::string& corner) const;
    std::string stdcell_spice() const;
    std::string stdcell_lef() const;
    std::string tech_lef() const;
    std::string spiceinit() const;
    std::string model_dir() const;
    std::string mos_library() const;
};

// Refuses a kit that is not installed under $PDK_ROOT, and a missing $PDK_ROOT.
Kit open_kit(const std::string& name);

std::string environment_or_fail(const char* variable);

}  // namespace headtail
