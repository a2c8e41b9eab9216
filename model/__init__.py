"""ulu-span design scripts: the balun's interwinding curve and NCAP sizing, and the production trim."""
