* Leesteer analog core

.subckt leesteer_core sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 clk pd iref outp outn vdd vss
xdrivers sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 clk pd vhi vdd vss swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28 swp29 swp30 swp31 swp32 swp33 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27 swn28 swn29 swn30 swn31 swn32 swn33 driver_bank
xarray swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28 swp29 swp30 swp31 swp32 swp33 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27 swn28 swn29 swn30 swn31 swn32 swn33 vb1 vb2 outp outn vss current_array
xbias pd pdb pren iref vb1 vb2 vhi pgate vpass v2r v2r vdd vss bias_gen
xpd pd iref vb1 vb2 pgate pdb pren vdd vss power_down
cwire_vb1 vb1 vss 200f $ bias route to the matrix, estimate
cwire_vhi vhi vss 150f $ vhi route along the driver row, estimate
.ends leesteer_core
