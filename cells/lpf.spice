* passive second-order loop filter
.subckt lpf VCTL VZ VSS

* zero resistor, about 2.6 kOhm
XR1 VCTL VZ VSS rppd w=2u l=19.9u b=0     $ 2 um wide against mismatch and edge spread

* integrating capacitor, 49 pF in eight 6.1 pF units
XC1a VZ VSS cap_cmim w=63.9u l=63.9u
XC1b VZ VSS cap_cmim w=63.9u l=63.9u
XC1c VZ VSS cap_cmim w=63.9u l=63.9u
XC1d VZ VSS cap_cmim w=63.9u l=63.9u
XC1e VZ VSS cap_cmim w=63.9u l=63.9u
XC1f VZ VSS cap_cmim w=63.9u l=63.9u
XC1g VZ VSS cap_cmim w=63.9u l=63.9u
XC1h VZ VSS cap_cmim w=63.9u l=63.9u

* ripple capacitor, 3 pF
XC2 VCTL VSS cap_cmim w=44.7u l=44.7u
.ends lpf
