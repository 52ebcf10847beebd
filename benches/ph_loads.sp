* ph_loads: the load on each of the macro's ten PH pins, 20 fF of cap_cmim
* (3.6 um x 3.6 um: 19.4 fF of area and 0.6 fF of fringe at typical).
XCl0 ph0 0 cap_cmim w=3.6u l=3.6u
XCl1 ph1 0 cap_cmim w=3.6u l=3.6u
XCl2 ph2 0 cap_cmim w=3.6u l=3.6u
XCl3 ph3 0 cap_cmim w=3.6u l=3.6u
XCl4 ph4 0 cap_cmim w=3.6u l=3.6u
XCl5 ph5 0 cap_cmim w=3.6u l=3.6u
XCl6 ph6 0 cap_cmim w=3.6u l=3.6u
XCl7 ph7 0 cap_cmim w=3.6u l=3.6u
XCl8 ph8 0 cap_cmim w=3.6u l=3.6u
XCl9 ph9 0 cap_cmim w=3.6u l=3.6u
