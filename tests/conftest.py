# Shared fixtures

import pytest

from obkeep import template as tmpl
from obkeep.build import build
from obkeep.cli import library_cells


@pytest.fixture(scope="session")
def template():
    return tmpl.load()


@pytest.fixture(scope="session")
def root(tmp_path_factory, template):
    folder = tmp_path_factory.mktemp("root")
    for name in library_cells():
        print(f"building {name} into {folder}")
        build(name, template, folder / "build")
    return folder


@pytest.fixture(scope="session")
def sources(root):
    return {path.stem: path for path in (root / "build" / "gds").glob("*.gds")}
