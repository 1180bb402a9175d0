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
#   TSEL, TSELB: both channels' test muxes in zt_dual, two muxes, 178 um2 of gate: 1.7 pF.
#                Each mux has two pfet_01v8_lvt W 110 L 0.35 and two nfet_01v8_lvt W 40 L 0.15
#                in its input TGs.
#   PD:  the d2s power switch (pfet W 20 L 0.15), the bias and D clamps: 3.2 um2.
#   PDB: the bias's start-up and PD switches, the output buffer's NAND4: 1 um2.
#   AEN, AENB: the ATEST TGs (nfet W 1, pfet W 2): under 1.5 um2.
#   HEN0, HEN1: a NOR input and two source switches in zt_hyst: about 1 um2.
#   PDOC: the OC channel's d2s power switch and D clamp, as PD without the bias.
#   PDBOC: zt_ocen's input inverter and NAND4 input and the OC channel's buffer NAND4 input,
#          about 10 fF of gate, taken as 0.05 pF. The tail switch has its own slow driver
#          inside zt_ocen.
#   HEN0OC, HEN1OC: the OC channel's zt_hyst, as HEN0, HEN1.
#   READY: a pin of zt_dual, taken as 0.05 pF of wire and the SoC's gate.
set_load 1.7   [get_ports {TSEL TSELB}]
set_load 0.05  [get_ports {PD PDOC PDBOC READY}]
set_load 0.025 [get_ports {PDB AEN AENB}]
set_load 0.02  [get_ports {HEN0 HEN1 HEN0OC HEN1OC}]
