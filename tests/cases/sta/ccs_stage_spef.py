#!/usr/bin/env python3
"""Writes the SPEF cases of the CCS use test: a 10-segment ladder from X of the driver to A of the
receiver, 250 um of metal5 in ccs_stage.spef and 150 fF, past the load index, in
ccs_stage_outside_grid.spef; and the nets of wire_stages.v, 250 um and 500 um of metal5 in ladders of equal pi segments."""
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


def stage_spef(design, wires, segments=10):
    """Each wire NAME of (name, ohms, farads) is net w_NAME from d_NAME:X to r_NAME:A, every segment
    a resistor with half its capacitance at either end, as the kit's Ladder."""
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "%s"' % design, '*DATE ""', '*VENDOR "headtail-paths"',
             '*PROGRAM "tests/cases/sta/ccs_stage_spef.py"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             '*DIVIDER /', '*DELIMITER :', '*BUS_DELIMITER [ ]', '*T_UNIT 1 NS', '*C_UNIT 1 FF', '*R_UNIT 1 OHM',
             '*L_UNIT 1 HENRY']
    for name, ohms, farads in wires:
        net = 'w_' + name
        total_ff = farads * 1e15
        lines += ['', '*D_NET %s %.6g' % (net, total_ff), '*CONN', '*I d_%s:X O' % name, '*I r_%s:A I' % name, '*CAP']
        nodes = ['d_%s:X' % name] + ['%s:%d' % (net, k) for k in range(1, segments)] + ['r_%s:A' % name]
        for k, node in enumerate(nodes):
            share = 0.5 if k in (0, segments) else 1.0
            lines.append('%d %s %.6g' % (k + 1, node, share * total_ff / segments))
        lines.append('*RES')
        for k in range(segments):
            lines.append('%d %s %s %.6g' % (k + 1, nodes[k], nodes[k + 1], ohms / segments))
        lines.append('*END')
    return '\n'.join(lines) + '\n'


# metal5 at 0.515 ohm and 0.08883 fF per um, 25 um a segment
with open(os.path.join(HERE, 'ccs_stage.spef'), 'w') as out:
    out.write(spef(0.08883 * 25, 0.515 * 25))
with open(os.path.join(HERE, 'ccs_stage_outside_grid.spef'), 'w') as out:
    out.write(spef(15.0, 0.515 * 25))

with open(os.path.join(HERE, 'wire_stages.spef'), 'w') as out:
    out.write(stage_spef('wire_stages', [('buf_8_metal5_%dum_30ps' % length, 0.515 * length, 0.08883e-15 * length)
                                         for length in (250, 500)]))
