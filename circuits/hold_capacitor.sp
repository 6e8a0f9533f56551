* hold_capacitor

.subckt hold_capacitor top vss

* UNITS
XCunit1 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit2 top vss cap_cmim w=28.8u l=28.8u
XCunit3 top vss cap_cmim w=28.8u l=28.8u
XCunit4 top vss cap_cmim w=28.8u l=28.8u
XCunit5 top vss cap_cmim w=28.8u l=28.8u
XCunit6 top vss cap_cmim w=28.8u l=28.8u
XCunit7 top vss cap_cmim w=28.8u l=28.8u
XCunit8 top vss cap_cmim w=28.8u l=28.8u
XCunit9 top vss cap_cmim w=28.8u l=28.8u
XCunit10 top vss cap_cmim w=28.8u l=28.8u
XCunit11 top vss cap_cmim w=28.8u l=28.8u
XCunit12 top vss cap_cmim w=28.8u l=28.8u
XCunit13 top vss cap_cmim w=28.8u l=28.8u
XCunit14 top vss cap_cmim w=28.8u l=28.8u
XCunit15 top vss cap_cmim w=28.8u l=28.8u
XCunit16 top vss cap_cmim w=28.8u l=28.8u

.ends hold_capacitor
