"""The Verilog-A model as an ngspice deck: its card, its one instance and the OSDI load."""
from pathlib import Path

COMPILED = Path(__file__).resolve().parent.parent / "build" / "model" / "postdiode_tia.osdi"


def deck(osdi, parameters, title, sources):
    """Lines of a deck with the model between in, ret, out and outb; `sources` drive it.

    OSDI devices take the instance letter N. The photocurrent source belongs between in and
    ret, as in the transistor benches.
    """
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return [f"* {title}",
            f".model tia postdiode_tia_model {values}",
            "N1 in ret out outb 0 tia",
            *sources,
            ".control", f"pre_osdi {osdi}", ".endc", ".end"]
