# FIXTURE for tests/datasheet.test: the sizes of two kit cells, as the kit's LEF gives them.
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__nand2_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__nand2_1
