#!/bin/sh
# stand-in for a table session that stops with a message
echo "session.tcl: setup_rise_0_1: the search took more than 20 runs" >&2
exit 1
