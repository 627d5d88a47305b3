import klayout.db as db
import pytest
from click.testing import CliRunner
from matplotlib import image

from ascstack.layout import png

# a cell of 10 x 5 um with a child cell, so the picture needs two hierarchy levels
WIDTH_NM, HEIGHT_NM = 10000, 5000


@pytest.fixture
def tiny(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    child = layout.create_cell("tiny_child")
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, WIDTH_NM, 2000))
    child.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 2000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(1000, HEIGHT_NM - 2000)))
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    return path


def run(*words):
    return CliRunner().invoke(png.main, [str(word) for word in words])


def size(path):
    picture = image.imread(str(path))
    return picture.shape[1], picture.shape[0]


def test_whole_cell_at_the_asked_width(tiny, tmp_path):
    result = run(tiny, "tiny", tmp_path / "out" / "tiny.png", "--width", 300)
    assert result.exit_code == 0, result.output
    width, height = size(tmp_path / "out" / "tiny.png")
    assert width == 300
    margin = png.MARGIN * WIDTH_NM
    assert height == round(300 * (HEIGHT_NM + 2 * margin) / (WIDTH_NM + 2 * margin))


def test_picture_is_drawn_in_the_kit_colours(tiny, tmp_path, monkeypatch):
    width, height, loaded = png.draw(tiny, "tiny", tmp_path / "kit.png", 200)
    assert loaded
    kit = image.imread(str(tmp_path / "kit.png"))
    assert (kit[:, :, :3] < 0.99).any(), "the picture is blank"

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    png.draw(tiny, "tiny", tmp_path / "default.png", 200)
    assert (kit != image.imread(str(tmp_path / "default.png"))).any(), "the kit's colours made no difference"


def test_child_cell_is_drawn(tiny, tmp_path):
    # a box inside the child alone, which lies one level down
    png.draw(tiny, "tiny", tmp_path / "child.png", 100, (1.5, 3.5, 2.5, 4.5))
    picture = image.imread(str(tmp_path / "child.png"))
    assert (picture[:, :, :3] < 0.99).any(), "the child cell is not drawn"


def test_box_gives_its_own_aspect(tiny, tmp_path):
    result = run(tiny, "tiny", tmp_path / "box.png", "--width", 200, "--box", "0,0,2,4")
    assert result.exit_code == 0, result.output
    assert size(tmp_path / "box.png") == (200, 400)


def test_missing_kit_colours_warn_and_draw(tiny, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    width, height, loaded = png.draw(tiny, "tiny", tmp_path / "tiny.png", 120)
    assert not loaded
    assert size(tmp_path / "tiny.png") == (120, height)


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "tiny", tmp_path / "absent.png")
    assert result.exit_code != 0
    assert "no GDS at" in result.output
    assert not (tmp_path / "absent.png").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    result = run(garbled, "tiny", tmp_path / "garbled.png")
    assert result.exit_code != 0
    assert "cannot read" in result.output


def test_missing_cell_fails(tiny, tmp_path):
    result = run(tiny, "nothere", tmp_path / "nothere.png")
    assert result.exit_code != 0
    assert "holds no cell nothere" in result.output
    assert "tiny" in result.output
    assert not (tmp_path / "nothere.png").exists()


def test_failed_write_fails(tiny, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("a file where the folder should be")
    result = run(tiny, "tiny", blocker / "tiny.png")
    assert result.exit_code != 0
    assert "cannot write" in result.output


def test_box_outside_the_cell_fails(tiny, tmp_path):
    result = run(tiny, "tiny", tmp_path / "outside.png", "--box", "20,20,30,30")
    assert result.exit_code != 0
    assert "outside" in result.output


@pytest.mark.parametrize("text", ["1,2,3", "1,2,3,4,5", "a,b,c,d", "0,0,1,x", ""])
def test_garbled_box_fails(text):
    with pytest.raises(png.PictureError, match="x0,y0,x1,y1"):
        png.parse_box(text)


@pytest.mark.parametrize("text", ["2,0,1,1", "0,2,1,1", "1,0,1,1", "0,1,1,1"])
def test_box_without_area_fails(text):
    with pytest.raises(png.PictureError, match="no area"):
        png.parse_box(text)


@pytest.mark.parametrize("width", [0, -5])
def test_width_under_one_pixel_fails(tiny, tmp_path, width):
    result = run(tiny, "tiny", tmp_path / "narrow.png", "--width", width)
    assert result.exit_code != 0
    assert "at least 1 pixel" in result.output


def test_size_limit_on_either_side():
    square = db.DBox(0, 0, 1, 1)
    assert png.picture_size(png.MAX_PIXELS, square) == (png.MAX_PIXELS, png.MAX_PIXELS)
    with pytest.raises(png.PictureError, match="exceeds"):
        png.picture_size(png.MAX_PIXELS + 1, square)

    # tall box: the height goes past the limit first
    tall = db.DBox(0, 0, 1, 2)
    assert png.picture_size(png.MAX_PIXELS // 2, tall) == (png.MAX_PIXELS // 2, png.MAX_PIXELS)
    with pytest.raises(png.PictureError, match="exceeds"):
        png.picture_size(png.MAX_PIXELS // 2 + 1, tall)

    # wide box: the width does
    wide = db.DBox(0, 0, 2, 1)
    assert png.picture_size(png.MAX_PIXELS, wide) == (png.MAX_PIXELS, png.MAX_PIXELS // 2)
    with pytest.raises(png.PictureError, match="exceeds"):
        png.picture_size(png.MAX_PIXELS + 1, wide)


def test_png_header_check(tmp_path):
    fake = tmp_path / "fake.png"
    fake.write_bytes(b"GIF89a" + bytes(40))
    with pytest.raises(png.PictureError, match="not a PNG"):
        png.png_width(fake)
