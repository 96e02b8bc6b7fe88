import pytest

import demo

LIBRARY = """* a kit library
.lib ff
.include corners/ff.spice
.endl ff
.lib tt
.param mismatch_factor=1
.include continuous/models_fet.spice
.include corners/tt.spice
.endl tt
"""


def test_the_section_of_the_corner_is_given_with_absolute_includes(tmp_path):
    library = tmp_path / "combined" / "sky130.lib.spice"
    library.parent.mkdir()
    library.write_text(LIBRARY)
    lines = demo.models("tt", library).splitlines()
    assert lines == [
        ".param mismatch_factor=1",
        f".include {library.parent / 'continuous/models_fet.spice'}",
        f".include {library.parent / 'corners/tt.spice'}",
    ]


def test_a_corner_missing_from_the_library_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY)
    with pytest.raises(SystemExit):
        demo.models("ss", library)
