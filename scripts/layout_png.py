# Layout picture

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
LIMIT = 200_000


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    bounds = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(bounds)
    height = round(WIDTH * bounds.height() / bounds.width())
    print(f"drawing {gds} ({bounds.width():.1f} x {bounds.height():.1f} um) at {WIDTH} x {height} px")
    view.save_image(png, WIDTH, height)

    # keep the committed picture small
    size = Path(png).stat().st_size
    print(f"wrote {png}: {size / 1000:.0f} kB")
    if size > LIMIT:
        sys.exit(f"{png} is over {LIMIT // 1000} kB")


if __name__ == "__main__":
    main(*sys.argv[1:3])
