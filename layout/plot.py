import argparse
import sys
from pathlib import Path

import klayout.lay as lay

TECH = 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'
SIZE = (900, 700)


def main():
    parser = argparse.ArgumentParser(description='write a PNG of a GDS in the kit colours')
    parser.add_argument('gds', type=Path)
    parser.add_argument('png', type=Path)
    parser.add_argument('--pdk-root', type=Path, required=True)
    args = parser.parse_args()
    layers = args.pdk_root / TECH
    for path in (args.gds, layers):
        if not path.is_file():
            print(f'error: no file {path}', file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.png), *SIZE)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        print(f'error: no image written to {args.png}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
