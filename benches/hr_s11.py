import sys

import s11
from measure import dc_errors, main

BAND_HZ = (0.3e9, 2.5e9)


def figures(folder):
    return {**s11.reflection(folder, BAND_HZ), **dc_errors(folder)}


if __name__ == "__main__":
    sys.exit(main(figures))
