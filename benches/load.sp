* load: the next stage's 100 ohm differential input across OUTP/OUTN, AC only (a bench DC block), and
* noiseless (noisy=0), as the NF figure defines it.
rload outp oblk 100 noisy=0
cblk oblk outn 10n
