import subprocess
import sys
from pathlib import Path

import pytest

lay = pytest.importorskip("klayout.lay")
import klayout.db as db  # noqa: E402

from finmatch import picture  # noqa: E402
from finmatch.picture import PictureError, render  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
METAL3 = (70, 20)
METAL4 = (71, 20)


def write(path, boxes, texts=(), name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    for (layer, datatype), string, x, y in texts:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(string, x, y))
    layout.write(str(path))
    return path


def expected_height(width, cell_width, cell_height):
    margin = 2 * picture.MARGIN * max(cell_width, cell_height)
    return round(width * (cell_height + margin) / (cell_width + margin))


def colours(png):
    pixels = lay.PixelBuffer.read_png(str(png))
    counts = {}
    for x in range(pixels.width()):
        for y in range(pixels.height()):
            colour = pixels.pixel(x, y) & 0xffffff
            counts[colour] = counts.get(colour, 0) + 1
    return pixels.width(), pixels.height(), counts


# A 20 um by 6 um metal3 bar crossed by a metal4 strap, with the inp text on metal3's pin purpose
@pytest.fixture
def routes(tmp_path):
    return write(tmp_path / "routes.gds",
                 [(METAL3, (0, 0, 20000, 4000)), (METAL4, (8000, -1000, 10000, 5000))],
                 [((70, 16), "inp", 4000, 2000)])


def test_picture_of_two_metals(routes, tmp_path):
    png = tmp_path / "routes.png"
    result = render(str(routes), str(png), width=400)

    width, height, counts = colours(png)
    assert (width, height) == (result.width, result.height) == (400, expected_height(400, 20, 6))
    assert counts.get(picture.STYLE[METAL3][0], 0) > 100
    assert counts.get(picture.STYLE[METAL4][0], 0) > 100


def test_tall_cell_gives_a_tall_picture(tmp_path):
    gds = write(tmp_path / "tall.gds", [(METAL3, (0, 0, 2000, 10000))])
    result = render(str(gds), str(tmp_path / "tall.png"), width=100)
    assert result.height == expected_height(100, 2, 10) > 100


def test_only_the_chosen_layers_are_drawn(routes, tmp_path):
    png = tmp_path / "metal4.png"
    render(str(routes), str(png), layers=[METAL4], width=400)

    _, _, counts = colours(png)
    assert counts.get(picture.STYLE[METAL4][0], 0) > 100
    assert picture.STYLE[METAL3][0] not in counts


def test_labels_are_drawn_only_when_asked(routes, tmp_path):
    plain = tmp_path / "plain.png"
    labelled = tmp_path / "labelled.png"
    render(str(routes), str(plain), layers=[METAL3, METAL4], width=400)
    result = render(str(routes), str(labelled), layers=[METAL3, METAL4], width=400, labels=("inp", "outp"))

    assert picture.LABEL_COLOUR not in colours(plain)[2]
    assert colours(labelled)[2].get(picture.LABEL_COLOUR, 0) > 20
    assert result.missing == ("outp",)


def test_texts_not_asked_are_hidden(routes, tmp_path):
    png = tmp_path / "pins.png"
    render(str(routes), str(png), layers=[METAL3, (70, 16)], width=400, labels=("outp",))
    assert picture.PIN_STYLE[0] not in colours(png)[2]


def test_window_draws_that_part_alone(routes, tmp_path):
    png = tmp_path / "window.png"
    result = render(str(routes), str(png), width=400, window=(0, 0, 4, 2))

    width, height, counts = colours(png)
    assert (width, height) == (result.width, result.height) == (400, 200)
    assert counts.get(picture.STYLE[METAL3][0], 0) > 100
    assert counts.get(picture.STYLE[METAL4][0], 0) == 0


@pytest.mark.parametrize("window, message", [((30, 0, 40, 5), "misses cell top"), ((10, 0, 8, 5), "is empty")])
def test_bad_window_fails(routes, tmp_path, window, message):
    with pytest.raises(PictureError, match=message):
        render(str(routes), str(tmp_path / "window.png"), width=400, window=window)


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "none.gds"
    with pytest.raises(PictureError, match="none.gds"):
        render(str(missing), str(tmp_path / "none.png"))
    assert not (tmp_path / "none.png").exists()


def test_cell_without_shapes_fails(tmp_path):
    gds = write(tmp_path / "empty.gds", [], [((70, 16), "inp", 0, 0)])
    with pytest.raises(PictureError, match="empty.gds: cell top has no shapes"):
        render(str(gds), str(tmp_path / "empty.png"))


def test_layout_without_cells_fails(tmp_path):
    gds = tmp_path / "nocell.gds"
    db.Layout().write(str(gds))
    with pytest.raises(PictureError, match="nocell.gds: no cell"):
        render(str(gds), str(tmp_path / "nocell.png"))


def test_unknown_cell_fails(routes, tmp_path):
    with pytest.raises(PictureError, match="routes.gds: no cell other"):
        render(str(routes), str(tmp_path / "other.png"), cell="other")


def test_layers_without_shapes_fail(routes, tmp_path):
    with pytest.raises(PictureError, match="no shapes on 89/44"):
        render(str(routes), str(tmp_path / "mim.png"), layers=[(89, 44)])


def test_blank_picture_fails(routes, tmp_path, monkeypatch):
    monkeypatch.setitem(picture.STYLE, METAL3, (picture.BACKGROUND, picture.SOLID))
    with pytest.raises(PictureError, match="routes.gds: the picture of top is blank"):
        render(str(routes), str(tmp_path / "blank.png"), layers=[METAL3])


def run(*args):
    return subprocess.run([sys.executable, "-m", "finmatch.picture", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_writes_both_pictures(routes, tmp_path):
    full = tmp_path / "full.png"
    upper = tmp_path / "upper.png"
    done = run(routes, full, upper, "--kit", "sky130", "--labels", "inp")

    assert done.returncode == 0, done.stderr
    assert f"{full}: 1600 x " in done.stdout
    assert f"{upper}: 1600 x " in done.stdout
    assert full.exists() and upper.exists()


@pytest.mark.parametrize("case", ["missing", "cell", "kit"])
def test_command_line_fails(routes, tmp_path, case):
    if case == "missing":
        done = run(tmp_path / "none.gds", tmp_path / "a.png", tmp_path / "b.png", "--kit", "sky130")
        expected = "none.gds: no such file"
    elif case == "cell":
        done = run(routes, tmp_path / "a.png", tmp_path / "b.png", "--kit", "sky130", "--cell", "other")
        expected = "routes.gds: no cell other"
    else:
        done = run(routes, tmp_path / "a.png", tmp_path / "b.png", "--kit", "nokit")
        expected = "unknown kit 'nokit'"
    assert done.returncode != 0
    assert expected in done.stderr
