import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sigtide_varactor import varactor_pair, write

# SIZES (um), as in circuits/sigtide_tcomp.spice
VARACTOR_WIDTH = 56.8
VARACTOR_LENGTH = 0.5
VARACTOR_FINGERS = 40
CAP_SIZE = 35  # coupling MIM, square
RES_LENGTH = 12


def main(output):
    canvas, ports = varactor_pair("sigtide_tcomp", "vtc", width=VARACTOR_WIDTH, length=VARACTOR_LENGTH,
                                  fingers=VARACTOR_FINGERS, cap_size=CAP_SIZE, res_length=RES_LENGTH)
    write(canvas, ports, output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sigtide_tcomp.gds")
