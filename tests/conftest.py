import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
# the generators import their shared finger helper as run from scripts/
sys.path.append(str(Path(__file__).resolve().parent.parent / "scripts"))
# the layout scripts import their neighbours as run from layout/
sys.path.append(str(Path(__file__).resolve().parent.parent / "layout"))
