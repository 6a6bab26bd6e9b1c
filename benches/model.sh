#!/usr/bin/env bash
# Model bench of one corner, run by signoff with its SIGNOFF_* settings
exec python3 "$(dirname "$0")/model/model_bench.py"
