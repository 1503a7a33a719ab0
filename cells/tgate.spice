* transmission gate, one size for every switch
.subckt tgate A B EN ENB VDD VSS
* L = 0.4u sits near the minimum of Ron at mid-rail, because the shortest lv devices have a
* higher threshold (reverse short-channel effect). Ron at 0.55 V stays near 6k at ss and -20 C.
XMN A EN B VSS sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets Ron at VCM and VREFN
XMP A ENB B VDD sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets Ron at VREFP, matched to the NMOS so their injection partly cancels
.ends tgate
