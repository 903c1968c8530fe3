# The run of cmp_ctrl's kit-cell netlist takes minutes, so it is handed out first and the other
# tests share the remaining workers beside it
def pytest_configure(config):
    config.addinivalue_line("markers", "long: a run of minutes, started first")


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.get_closest_marker("long") is None)
