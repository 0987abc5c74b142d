import argparse
import sys

from aalna import AalnaError
from aalna import views


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aalna", description="IHP SG13G2 LNA and register-file sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    view = commands.add_parser("views", help="write schematics and benches from the committed sizes")
    view.add_argument("block", choices=sorted(views.VIEWS))
    view.add_argument("--sizes", default="design/lna.sizes.toml")
    view.add_argument("--out", default="build/views")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "views":
            for path in views.write_views(arguments.block, arguments.sizes, arguments.out):
                print(f"wrote {path}")
    except AalnaError as error:
        print(f"aalna: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
