from .s11 import reflections
from .spectrum import main

TONES_HZ = {f"s11_{5600 + 50 * step}_db": (5600 + 50 * step) * 1e6 for step in range(9)}
RECORD_FILE = "s11_sweep.txt"


def measure(folder):
    return reflections(folder / RECORD_FILE, TONES_HZ)


if __name__ == "__main__":
    main(measure)
