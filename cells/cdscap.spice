.subckt cdscap col x f vss

* Every top plate (PLUS, TopMetal1 through Vmim) is on x. The bottom plates (Metal5)
* carry the larger parasitic to substrate, so they go on col and f, which are driven,
* and keep it off the floating summing node.
* Unit 19.97 um square: 1.5 fF/um2 area plus 0.04 fF/um edge gives 0.601 pF. Cu is 0.6 pF, not
* the 0.4 pF first planned, so that the leakage into x at ff, 70 C droops out by less.

* UNIT ARRAY, ROW ORDER D A B A D
Xdummy1 vss vss cap_cmim w=19.97u l=19.97u
Xin1 x col cap_cmim w=19.97u l=19.97u
Xfb x f cap_cmim w=19.97u l=19.97u
Xin2 x col cap_cmim w=19.97u l=19.97u
Xdummy2 vss vss cap_cmim w=19.97u l=19.97u
.ends
