* wrdata layout sample for the measure readers
vdd vdd 0 1.2
vsensep vdd np 0 $ senses the outp load current
vsensen vdd nn 0 $ senses the outn load current
rp np outp 50 $ outp load
rn nn outn 50 $ outn load
cp outp 0 2p $ outp filter input
cn outn 0 2p $ outn filter input
ip outp 0 pulse(0 2m 1n 50p 50p 4n 10n) $ full scale steered to outp
in outn 0 pulse(2m 0 1n 50p 50p 4n 10n) $ and away from outn
.control
set wr_singlescale
set wr_vecnames
tran 10p 6n
wrdata wrdata_format.txt i(vsensep) i(vsensen) v(outp) v(outn)
.endc
.end
