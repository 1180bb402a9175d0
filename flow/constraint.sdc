# zt_ctrl: constraints. The block is combinational and its pins are static (no clock in the
# design), so a virtual clock times every path from an input to an output (review PL-7).
current_design zt_ctrl

# Budget: 5 ns from any input pin to any output pin. Mode pins are static, so this is no speed
# need: it is a hundredth of the 500 ns wake-up budget (zinc-trip architecture, "Blocks, ports
# and budgets"), so that the slack shows how far the decode and its drive of the loads below are
# from it. Period 10 ns, inputs arriving 2.5 ns after the edge, outputs due 2.5 ns before it.
create_clock -name vclk -period 10
set_input_delay  -max 2.5 -clock vclk [all_inputs]
set_output_delay -max 2.5 -clock vclk [all_outputs]
# Hold: an output may change no sooner than its input does (input and output delay 0).
set_input_delay  -min 0 -clock vclk [all_inputs]
set_output_delay -min 0 -clock vclk [all_outputs]

# The pins are driven by the SoC's logic.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Loads (pF): the gates that each output drives, from the leaf netlists, at about 8.3 fF/um2
# of gate oxide plus overlap and about 10 fF of wire.
#   TSEL, TSELB: two pfet_01v8_lvt W 110 L 0.35 and two nfet_01v8_lvt W 40 L 0.15 in the test
#                mux's input TGs, 89 um2 of gate: about 0.85 pF.
#   PD:  the d2s power switch (pfet W 20 L 0.15), the bias and D clamps: 3.2 um2.
#   PDB: the bias's start-up and PD switches, the output buffer's NAND3: 1 um2.
#   AEN, AENB: the ATEST TGs (nfet W 1, pfet W 2): under 1.5 um2.
#   HEN0, HEN1: a NOR input and two source switches in zt_hyst: about 1 um2.
set_load 0.85  [get_ports {TSEL TSELB}]
set_load 0.05  [get_ports {PD}]
set_load 0.025 [get_ports {PDB AEN AENB}]
set_load 0.02  [get_ports {HEN0 HEN1}]
