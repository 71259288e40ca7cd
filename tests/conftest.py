import pytest


def pytest_collection_modifyitems(items):
    # Tests that share a module-scoped fixture run on one xdist worker, so that the fixture runs once.
    for item in items:
        definitions = item._fixtureinfo.name2fixturedefs
        shared = sorted(name for name in item.fixturenames
                        if any(definition.scope == "module" for definition in definitions.get(name, ())))
        if shared:
            item.add_marker(pytest.mark.xdist_group(f"{item.module.__name__}.{shared[0]}"))
