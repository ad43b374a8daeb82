* ==============================================================================
* porci_channel.spice   Sense channel of one supply domain
* ==============================================================================
* Everything here runs on the domain's supply VDDK. TEST and CHOP arrive on
* VDD and cross through a level shifter each, and VCHARGE leaves as a current
* into the select cell, so nothing but a current and VSS joins the domains.

.subckt porci_channel VDDK VDD VSS VMON TEST CHOP IOTA VCHARGE

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XHEADER  VDDK VSS VMON VCOPY VGATE VCHARGE TESTK TESTB        porci_header
XOTA     VDDK VSS VMON VCOPY VGATE IOTA TESTK TESTB CHOPK     porci_ota
XSHTEST  VDD  VDDK VSS TEST TESTK                             porci_shift
XSHCHOP  VDD  VDDK VSS CHOP CHOPK                             porci_shift

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The channel is drawn as one block, so its lines are as short as in porci
CWMON    VMON    VSS  200f   ; rail to the monitored block
CWCOPY   VCOPY   VSS  50f    ; header to OTA input
CWGATE   VGATE   VSS  60f    ; OTA output to MK gate
CWTESTB  TESTB   VSS  50f    ; enable to the OTA
CWTESTK  TESTK   VSS  30f
CWCHOPK  CHOPK   VSS  30f

.ends porci_channel
