#-----------------------------------------------------------------------------------------------
# cosim.mk   trim register and OTP compiled for ngspice's d_cosim
#-----------------------------------------------------------------------------------------------
# ngspice's ivlng.so runs the compiled file in the libvvp.so and ivlng.vpi of its own library
# folder: compile with the iverilog of that same Icarus release.
COSIM_DIR := build/cosim
COSIM_TOP := gostrim_trim_cosim
COSIM_VVP := $(COSIM_DIR)/$(COSIM_TOP).vvp
COSIM_SRC := benches/cosim/$(COSIM_TOP).sv rtl/gostrim_trim.sv tb/otp_model.sv
COSIM_INC := rtl/gen/gostrim_map.svh

.PHONY: cosim
cosim: $(COSIM_VVP)

# one top module: ivlng takes the first root's ports as the d_cosim vectors
$(COSIM_VVP): $(COSIM_SRC) $(COSIM_INC)
	mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -s $(COSIM_TOP) -I rtl -o $@ $(COSIM_SRC)
