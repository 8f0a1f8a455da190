# Generated case tests

from tests.helpers import CASES
from tests.make_cases import COMMAND, main


def test_generator_is_repeatable(tmp_path):
    main(["--into", str(tmp_path)])
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written
    for name in written:
        again = (CASES / name).read_bytes()
        assert again.startswith(b"Title: ")
        assert COMMAND.encode() in again.split(b"\n", 1)[0]
        assert again == (tmp_path / name).read_bytes(), name


def test_ngspice_cases_name_their_deck():
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        title = (CASES / name).read_bytes().split(b"\n", 1)[0]
        assert b"ngspice -b rc_raw.cir" in title
