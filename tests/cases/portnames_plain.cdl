* Port-name test case: plain names on a continuation line
.subckt portnames_plain A B
+ Y VDD VSS
.ends
