import pytest

from kadlocksizer import corners, evaluate, sizes

# Each loader of a TOML input, with the error it raises.
LOADERS = [
    (sizes.load, sizes.SizeError),
    (corners.load, corners.CornerError),
    (evaluate.load_targets, evaluate.TargetError),
]


@pytest.mark.parametrize("load, error", LOADERS)
def test_missing_file_fails(load, error, tmp_path):
    with pytest.raises(error, match="cannot read"):
        load(tmp_path / "absent.toml")


@pytest.mark.parametrize("load, error", LOADERS)
def test_garbled_file_fails(load, error, tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[ring\nlength = ")
    with pytest.raises(error, match="not valid TOML"):
        load(path)
