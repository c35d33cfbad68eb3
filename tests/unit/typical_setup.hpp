// The characterisation set-up of the typical corner, as plans/full.toml gives it.
#pragma once

#include "characterize/combinational.hpp"
#include "characterize/grid.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_header.hpp"
#include "plan/plan.hpp"
#include "report/bounds.hpp"

namespace headtail {

inline CharacterizeSetup typical_setup()
{
    CharacterizeSetup setup;
    setup.kit = open_kit("ihp-sg13g2");
    setup.header = read_liberty_header(setup.kit.stdcell_liberty("typ_1p20V_25C"));
    setup.corner = {"typ_1p20V_25C", "mos_tt"};
    setup.vdd = setup.header.conditions.voltage;
    setup.temperature = setup.header.conditions.temperature;
    setup.grid = read_plan("plans/full.toml").grid;
    setup.bounds = read_bounds("spec/bounds.toml");
    setup.slew_index = geometric_index(setup.grid.slew_first, setup.grid.ratio, setup.grid.driver_input_slew_max);
    setup.load_index.assign(1, setup.grid.load_first);
    setup.decks = "decks";
    setup.input_edge = ramp_shape(setup.header);
    return setup;
}

}  // namespace headtail
