# ----------------------------------------------------------------------------
# test_layout_plot.py -- picture and area of a drawn cell
# ----------------------------------------------------------------------------
import gdstk
import pytest

from layout import plot


def write_library(path):
    library = gdstk.Library()
    leaf = library.new_cell("leaf")
    leaf.add(gdstk.rectangle((0, 0), (2, 1), layer=66, datatype=20))
    top = library.new_cell("top")
    top.add(gdstk.rectangle((0, 0), (10, 1), layer=68, datatype=20))
    top.add(gdstk.Reference(leaf, (8, 3)))
    library.write_gds(str(path))


def test_area_of_a_known_cell(tmp_path, capsys):
    write_library(tmp_path / "known.gds")
    plot.main([str(tmp_path / "known.gds"), "top", str(tmp_path / "known.png")])
    printed = capsys.readouterr().out
    assert "width_um = 10.00" in printed
    assert "height_um = 4.00" in printed
    assert "area_um2 = 40.0" in printed
    assert (tmp_path / "known.png").stat().st_size > 1000


def test_width_and_height_not_swapped(tmp_path):
    write_library(tmp_path / "known.gds")
    cell = plot.top_cell(gdstk.read_gds(str(tmp_path / "known.gds")), "top")
    assert plot.bounding_box(cell) == pytest.approx((10.0, 4.0))


def test_flattened_shapes_by_layer(tmp_path):
    write_library(tmp_path / "known.gds")
    shapes = plot.layer_shapes(plot.top_cell(gdstk.read_gds(str(tmp_path / "known.gds")), "top"))
    assert len(shapes[(66, 20)]) == 1
    assert len(shapes[(68, 20)]) == 1


def test_missing_cell_fails(tmp_path):
    write_library(tmp_path / "known.gds")
    with pytest.raises(plot.LayoutError):
        plot.top_cell(gdstk.read_gds(str(tmp_path / "known.gds")), "nokit_top")


def test_missing_file_fails(tmp_path):
    with pytest.raises((OSError, RuntimeError)):
        plot.main([str(tmp_path / "absent.gds"), "top", str(tmp_path / "absent.png")])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a gds stream at all")
    with pytest.raises((OSError, RuntimeError)):
        plot.main([str(tmp_path / "garbled.gds"), "top", str(tmp_path / "garbled.png")])


@pytest.mark.parametrize("width, height, count", [(182.2, 16.6, 3), (10.0, 4.0, 1), (4.0, 10.0, 1), (400.0, 10.0, 10)])
def test_long_cells_are_cut_into_slices(width, height, count):
    assert plot.panels(width, height) == count
