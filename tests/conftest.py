"""pytest set-up of pisgrid"""

pytest_plugins = ("pytester", "pisgrid.testing.misses")
