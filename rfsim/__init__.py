"""The ngspice runner and the RF figures that the benches and the model share."""
