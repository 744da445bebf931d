"""ORLA shared Python: environment checks, ngspice runner, two-port maths,
Pucel noise fit, spiral model, figure of merit."""
__all__ = ["env", "ngspice", "twoport", "pucel", "spiral", "fom", "process"]
