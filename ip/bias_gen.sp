* Leesteer bias generator

* One channel's reference and vhi servo. The I/Q pair shares one reference between two servos.
.subckt bias_gen pd pdb pren iref vb1 vb2 vhi pgate vpass v2r v2sense vdd vss
xref iref vb1 vb2 v2t pgate vdd vss reference units=40
xservo pd pdb pren vb1 vb2 v2t pgate vhi vpass v2r v2sense vdd vss vhi_servo
.ends bias_gen
