#!/usr/bin/env bash
BENCHES="loop settle ramp"
