# Design failures

Each design failure met while building Ennea-Strobe: what failed, its cause, and the fix.
