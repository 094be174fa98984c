# ----------------------------------------------------------------------------
# test_curve_captions.py    the curves' captions stay whole inside the picture
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

import matplotlib.pyplot as plt  # noqa: E402  (after curves chose the Agg backend)

CORNERS = "typical slow_cold fast_hot"

# captions as main() writes them, from a run in the clone and from one given
# by an absolute path outside it
CAPTIONS = [
    f"drawn by doc/curves.py from build/signoff/lantern_sense, transfer bench, {CORNERS}, extracted",
    f"drawn by doc/curves.py from build/signoff/lantern_sense, model bench (settle bench step), "
    f"{CORNERS}, extracted (solid) and model (dashed)",
    f"drawn by doc/curves.py from /home/someone/work/lantern-sense/build/signoff/lantern_sense, "
    f"model bench (ac, psr_m), {CORNERS}, extracted (solid) and model (dashed)",
    "drawn by doc/curves.py from /home/someone/work/lantern-sense/build/signoff/lantern_sense.samples, "
    "transfer bench, slow_cold, 40 samples, extracted",
]

# the three shapes of the module's figures: one plot, Bode pair, step row
SHAPES = [((1, 1), {}), ((2, 1), {"sharex": True}), ((1, 3), {"sharey": True})]


@pytest.mark.parametrize("caption", CAPTIONS)
@pytest.mark.parametrize("shape, options", SHAPES)
def test_caption_is_whole_inside_the_figure_and_below_the_plots(caption, shape, options):
    fig, axes = curves.figure(*shape, **options)
    try:
        for axis in axes.flat:
            axis.plot([1, 2], [3, 4])
            axis.set_xlabel("frequency (Hz)")
            axis.set_ylabel("gain (dB)")
        fig.suptitle("title", fontsize=curves.FONT_PT + 1.5)
        text = curves.add_caption(fig, caption)
        fig.canvas.draw()
        renderer = fig.canvas.get_renderer()

        assert fig.get_size_inches() == pytest.approx((curves.WIDTH_IN, curves.HEIGHT_IN))
        extent = text.get_window_extent(renderer)
        frame = fig.bbox
        assert extent.x0 >= frame.x0 and extent.x1 <= frame.x1, \
            f"caption spans x {extent.x0:.1f} to {extent.x1:.1f} px, figure {frame.x0:.1f} to {frame.x1:.1f}"
        assert extent.y0 >= frame.y0 and extent.y1 <= frame.y1, \
            f"caption spans y {extent.y0:.1f} to {extent.y1:.1f} px, figure {frame.y0:.1f} to {frame.y1:.1f}"

        # every word of the caption is drawn, and none of the plots covers it
        assert "".join(text.get_text().split()) == "".join(caption.split())
        lowest = min(axis.get_tightbbox(renderer).y0 for axis in axes.flat)
        assert extent.y1 <= lowest, f"caption top {extent.y1:.1f} px reaches the plots at {lowest:.1f} px"
    finally:
        plt.close(fig)
