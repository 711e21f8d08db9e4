* ------------------------------------------------------------------------------
* gotripplecheck.sp : supply-ripple monitor top cell
* ------------------------------------------------------------------------------
.include bias_tree.sp
.include sense_core.sp
.include dac_reference.sp
.include dac_string.sp
.include latch_comparator.sp

.subckt gotripplecheck VDD VSS IBIAS VREF EN RANGE CLK CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM FAIL

XBIAS IBIAS EN settle ib1 ib2 vb1 vb2 vplate ibvr ibdac VDD VSS bias_tree
XCORE det rep RANGE settle EN ib1 ib2 vb1 vb2 vplate ibvr VDD VSS sense_core
XREF  VREF ibdac isrc rep foot EN VDD VSS dac_reference
XDAC  isrc foot thr CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM VDD VSS dac_string
XCMP  det thr CLK EN FAIL VDD VSS latch_comparator

* wire loads between blocks
CWDET det   VSS   30f
CWREP rep   VSS   30f
CWTHR thr   VSS   20f
CWFOOT foot  VSS   20f
.ends gotripplecheck
