"""Shared test set-up"""

import os
import sys

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
CASES = os.path.join(os.path.dirname(__file__), "cases")

# Make the measurement scripts importable
sys.path.insert(0, SCRIPTS)
