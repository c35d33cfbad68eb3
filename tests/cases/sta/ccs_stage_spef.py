#!/usr/bin/env python3
"""Writes the SPEF cases of the CCS use test: a 10-segment ladder from X of the driver to A of the
receiver, 250 um of metal5 in ccs_stage.spef and 150 fF, past the load index, in
ccs_stage_outside_grid.spef; and 1000 um of metal5 in 50 segments for the ngspice review deck."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def spef(segment_ff, segment_ohm, segments=10):
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "ccs_stage"', '*DATE ""', '*VENDOR "headtail-paths"',
             '*PROGRAM "tests/cases/sta/ccs_stage_spef.py"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             '*DIVIDER /', '*DELIMITER :', '*BUS_DELIMITER [ ]', '*T_UNIT 1 NS', '*C_UNIT 1 FF', '*R_UNIT 1 OHM',
             '*L_UNIT 1 HENRY', '', '*D_NET n1 %.6g' % (segment_ff * segments), '*CONN', '*I driver:X O',
             '*I receiver:A I', '*CAP']
    nodes = ['driver:X'] + ['n1:%d' % k for k in range(1, segments)] + ['receiver:A']
    for k in range(segments):
        lines.append('%d %s %.6g' % (k + 1, nodes[k + 1], segment_ff))
    lines.append('*RES')
    for k in range(segments):
        lines.append('%d %s %s %.6g' % (k + 1, nodes[k], nodes[k + 1], segment_ohm))
    lines.append('*END')
    return '\n'.join(lines) + '\n'


# metal5 at 0.515 ohm and 0.08883 fF per um, 25 um a segment
with open(os.path.join(HERE, 'ccs_stage.spef'), 'w') as out:
    out.write(spef(0.08883 * 25, 0.515 * 25))
with open(os.path.join(HERE, 'ccs_stage_outside_grid.spef'), 'w') as out:
    out.write(spef(15.0, 0.515 * 25))

# metal5 1000 um, the ladder of tests/cases/review/ccs_stage.sp
with open(os.path.join(HERE, '..', 'review', 'ccs_stage_1000um.spef'), 'w') as out:
    out.write(spef(0.08883 * 20, 0.515 * 20, segments=50))
