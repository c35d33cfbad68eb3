*SPEF "IEEE 1481-1998"
*DESIGN "ccs_stage"
*DATE ""
*VENDOR "headtail-paths"
*PROGRAM "tests/cases/sta/ccs_stage_spef.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 22.2075
*CONN
*I driver:X O
*I receiver:A I
*CAP
1 n1:1 2.22075
2 n1:2 2.22075
3 n1:3 2.22075
4 n1:4 2.22075
5 n1:5 2.22075
6 n1:6 2.22075
7 n1:7 2.22075
8 n1:8 2.22075
9 n1:9 2.22075
10 receiver:A 2.22075
*RES
1 driver:X n1:1 12.875
2 n1:1 n1:2 12.875
3 n1:2 n1:3 12.875
4 n1:3 n1:4 12.875
5 n1:4 n1:5 12.875
6 n1:5 n1:6 12.875
7 n1:6 n1:7 12.875
8 n1:7 n1:8 12.875
9 n1:8 n1:9 12.875
10 n1:9 receiver:A 12.875
*END
