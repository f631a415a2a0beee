* Bias report after the operating-point search: branch currents and headroom
