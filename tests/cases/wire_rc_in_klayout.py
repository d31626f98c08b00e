# Wire model in KLayout
import sys

# Find the package from the root that the test passes, because klayout -r runs outside any environment
sys.path.insert(0, root)  # noqa: F821
from moopa import wire_rc  # noqa: E402

# Print a wire and every module that KLayout's Python lacks
print("c_ff = %.6g" % wire_rc.stack().wire("Metal2", 100, 0.2).c_ff)
loaded = sorted(name for name in sys.modules if name.split(".")[0] in ("numpy", "scipy", "jinja2"))
print("loaded = %s" % " ".join(loaded))
sys.exit(1 if loaded else 0)
