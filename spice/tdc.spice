.subckt tdc VDD VSS EN RST_N REF STOP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VALID
XANA VDD VSS EN REF STOP TC HOLD PFD_CLR ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7 CKA CKB STOPCK REFX VCTRL
+ tdc_analog
XLOGIC VDD VSS EN RST_N CKA CKB STOPCK REFX ARB0 ARB1 ARB2 ARB3 ARB4 ARB5 ARB6 ARB7
+ TC HOLD PFD_CLR VALID CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 tdc_logic_bridge
.ends tdc
