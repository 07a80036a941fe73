#!/usr/bin/env python3
# Picture of the routed calibration logic

import os
import sys

from PIL import Image, ImageDraw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "flow", "reports", "ihp-sg13g2", "khc_cal", "base",
                      "final_all.webp.png")
TARGET = os.path.join(ROOT, "doc", "img", "khc_cal_routed.png")


def main():
    # read the flow's own picture of the final layout (make flow first)
    if not os.path.isfile(SOURCE):
        print(f"flow_picture: {os.path.relpath(SOURCE, ROOT)} is missing; run make flow",
              file=sys.stderr)
        return 1
    image = Image.open(SOURCE).convert("RGB")

    # write it at half size under a title, in 64 colours
    image = image.resize((image.width // 2, image.height // 2), Image.LANCZOS)
    page = Image.new("RGB", (image.width, image.height + 24), "white")
    page.paste(image, (0, 24))
    ImageDraw.Draw(page).text((8, 6), "khc_cal routed by the stock OpenROAD flow (ihp-sg13g2)",
                              fill="black")
    page.quantize(colors=64).save(TARGET, optimize=True)
    print(f"flow_picture: wrote {os.path.relpath(TARGET, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
