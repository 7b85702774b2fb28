"""`python -m axtrode.doctor`: stop with a clear message naming any missing tool or kit."""
import sys

from .paths import MissingTool, require_tools


def main() -> int:
    try:
        require_tools()
    except MissingTool as e:
        print(f"axtrode: {e}", file=sys.stderr)
        return 2
    print("axtrode: ngspice, magic, netgen, klayout and sky130A found")
    return 0


if __name__ == "__main__":
    sys.exit(main())
