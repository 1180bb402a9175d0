cd spec/offset/tt_vcm_1.05_sample_70003 && stdbuf -oL ngspice -b run.sp
