* Level shifter, vdd to dvdd

.subckt level_down vdd vss dvdd en en_lv

* invert en twice on dvdd
* Both stages are thick-oxide devices, so the vdd-level en lands only on sg13_hv gates and en_lv on the kit cells.
XM1P enb en dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only, its gate above dvdd keeps it off
XM1N enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only
XM2P en_lv enb dvdd dvdd sg13_hv_pmos w=1u l=0.4u ng=1 ; logic only
XM2N en_lv enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic only

.ends level_down
