"""GOLF bench measurements, trim search and ngspice session."""
