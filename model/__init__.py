"""ulu-span's model: the whole amplifier from block runs, the production trim, the balun's sizing, the interwinding curve and the noise split."""
