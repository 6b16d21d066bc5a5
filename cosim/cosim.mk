# logic for the d_cosim runs of the loop bench
build/cosim/medal_cosim.so: rtl/medal_cosim.sv rtl/medal_ctrl.sv cosim/build.sh
	cosim/build.sh

cosim: build/cosim/medal_cosim.so
.PHONY: cosim
