import tomllib

from conftest import ROOT

PROJECT = tomllib.loads((ROOT / "pyproject.toml").read_text())
PACKAGE = ROOT / "src" / "abbot_settle"


def test_every_package_data_pattern_names_files():
    for pattern in PROJECT["tool"]["setuptools"]["package-data"]["abbot_settle"]:
        assert list(PACKAGE.glob(pattern)), pattern


def test_every_template_is_package_data():
    covered = {path for pattern in PROJECT["tool"]["setuptools"]["package-data"]["abbot_settle"]
               for path in PACKAGE.glob(pattern)}
    assert set(PACKAGE.rglob("*.j2")) <= covered
