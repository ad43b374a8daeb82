# ==============================================================================
# Makefile   Build targets for the Porci macro
# ==============================================================================

IVERILOG   ?= iverilog
COSIM_DIR  := build/cosim
COSIM_VVP  := $(COSIM_DIR)/porci_conv_cosim.vvp
RTL        := rtl/porci_conv_cosim.sv rtl/porci_conv.sv

.PHONY: cosim clean

# ------------------------------------------------------------------------------
# Icarus image for ngspice d_cosim (simulation="ivlng")
# ------------------------------------------------------------------------------
cosim: $(COSIM_VVP)

$(COSIM_VVP): $(RTL)
	mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s porci_conv_cosim -o $@ $(RTL)

clean:
	rm -rf $(COSIM_DIR)
