* load: next stage's 100 ohm input, AC only
rload outp oblk 100 noisy=0
cblk oblk outn 10n
