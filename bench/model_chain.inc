* ==============================================================================
* model_chain.inc   Model bench circuit, whole analog chain
* ==============================================================================
* The bench script sets lload and iload and includes the trim after this file.
* A zero-volt meter between MK's drain and the ramp gives the copied current.

.include ../netlist/porci.spice
.include porci_load.spice
.param vth        = 0.6
.param test_level = 1

* ------------------------------------------------------------------------------
* Analog chain and load
* ------------------------------------------------------------------------------
XTOP   VDD 0 VMON TEST VTH OSC VGATE VGATE VCHARGE VRAMP CHOP  porci_core
VMETER VCHARGE VRAMP 0
VLOAD  VMON VLOAD 0
XLOAD  VLOAD 0 STEP  porci_load

* Counter input, wire and the input stage of the kit's sg13g2_buf_1
COSC   OSC    0       20f
XLOADP OSCB   OSC     VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XLOADN OSCB   OSC     0   0   sg13_lv_nmos w=0.55u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
VDD    VDD 0 PWL(0 0 1u {vdd})
VTESTS TESTS 0 PWL(0 0 1u {test_level*vdd})
RTEST  TESTS TEST 100
VCHOPS CHOPS 0 0
RCHOP  CHOPS CHOP 100
VTHS   VTHS 0 {vth}
RVTH   VTHS VTH 10k
VSTEP  STEP 0 0
