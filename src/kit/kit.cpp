#include "kit/kit.hpp"

#include "kit/error.hpp"

#include <cstdlib>
#include <filesystem>

namespace headtail {

std::string environment_or_fail(const char* variable)
{
    const char* value = std::getenv(variable);
    if (value == nullptr || *value == '\0')
        fail(std::string("environment variable ") + variable + " is not set");
    return value;
}

Kit open_kit(const std::string& name)
{
    namespace fs = std::filesystem;
    Kit kit;
    kit.name = name;
    kit.pdk_root = environment_or_fail("PDK_ROOT");
    kit.root = kit.pdk_root + "/" + name;
    if (name != "ihp-sg13g2")
        fail("kit " + name + " is not supported; the kit of this project is ihp-sg13g2");
    if (!fs::is_directory(kit.root))
        fail_at(kit.root, 0, "kit " + name + " is not installed under $PDK_ROOT");
    for (const std::string& path : {kit.stdcell_spice(), kit.stdcell_lef(), kit.tech_lef(), kit.spiceinit(),
                                    kit.mos_library()})
        if (!fs::is_regular_file(path))
            fail_at(path, 0, "kit file is missing");
    return kit;
}

std::string Kit::stdcell_liberty(const std::string& corner) const
{
    return root + "/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_" + corner + ".lib";
}

std::string Kit::stdcell_spice() const { return root + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
std::string Kit::stdcell_lef() const { return root + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }
std::string Kit::tech_lef() const { return root + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"; }
std::string Kit::spiceinit() const { return root + "/libs.tech/ngspice/.spiceinit"; }
std::string Kit::model_dir() const { return root + "/libs.tech/ngspice/models"; }
std::string Kit::mos_library() const { return model_dir() + "/cornerMOSlv.lib"; }

}  // namespace headtail
