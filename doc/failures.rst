Design failures
===============

Each entry gives what failed, the cause, and the fix. Entries are in the order they were met.

