PCell library's temporary file in the faults' builds
=====================================================

Seen
  In a full ``signoff run``, the planted fault nulling_resistor_too_long was not judged: its build
  (``make layout`` in a copy of the project) stopped with ``FileNotFoundError:
  '/tmp/via_stack_code_pre.py'`` while importing the kit's PCell library.

Cause
  On import, sg13g2_pycell_lib writes each preprocessed module to a fixed name in the temporary folder,
  imports it and deletes it. signoff builds the faults in parallel, so another fault's layout script
  deleted the file between this one's write and import.

Fix
  layout/kit.py gives each process a temporary folder of its own before the import, and removes it
  at exit. The layout scripts still make their PCells one at a time within a process.
