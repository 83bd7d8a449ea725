import sys

from measure import main
from s11 import reflection

# the core alone has no running circuit beside it, so only the port is read
if __name__ == "__main__":
    sys.exit(main(reflection))
