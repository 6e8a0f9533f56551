* hold_capacitor

.subckt hold_capacitor top vss

* UNITS
XCunit1 top vss cap_cmim w=28.38u l=28.38u ; 1.21 pF, so the held node with its switch, the input pair and the wiring is 20 pF at typ
XCunit2 top vss cap_cmim w=28.38u l=28.38u
XCunit3 top vss cap_cmim w=28.38u l=28.38u
XCunit4 top vss cap_cmim w=28.38u l=28.38u
XCunit5 top vss cap_cmim w=28.38u l=28.38u
XCunit6 top vss cap_cmim w=28.38u l=28.38u
XCunit7 top vss cap_cmim w=28.38u l=28.38u
XCunit8 top vss cap_cmim w=28.38u l=28.38u
XCunit9 top vss cap_cmim w=28.38u l=28.38u
XCunit10 top vss cap_cmim w=28.38u l=28.38u
XCunit11 top vss cap_cmim w=28.38u l=28.38u
XCunit12 top vss cap_cmim w=28.38u l=28.38u
XCunit13 top vss cap_cmim w=28.38u l=28.38u
XCunit14 top vss cap_cmim w=28.38u l=28.38u
XCunit15 top vss cap_cmim w=28.38u l=28.38u
XCunit16 top vss cap_cmim w=28.38u l=28.38u

.ends hold_capacitor
