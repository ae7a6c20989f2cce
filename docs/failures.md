# Design failures

Each design failure met on the way: what failed, its cause, and the fix. Newest last.

