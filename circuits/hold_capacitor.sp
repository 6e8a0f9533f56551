* hold_capacitor

.subckt hold_capacitor top vss

* UNITS
XCunit1 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit2 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit3 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit4 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit5 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit6 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit7 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit8 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit9 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit10 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit11 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit12 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit13 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit14 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit15 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF
XCunit16 top vss cap_cmim w=28.8u l=28.8u ; 1.25 pF, one sixteenth of 20 pF

.ends hold_capacitor
