#==============================================================================
# conftest.py    Test path set-up for the bench extractors
#==============================================================================
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
