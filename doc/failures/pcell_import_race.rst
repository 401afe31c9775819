Layout builds at once remove each other's PCell modules
=======================================================

Symptom
  In the clean-clone run of .ci/run on commit e48404c, the build of the fault replica_half_width (``make gds
  model`` in a copy of its own) stopped while layout/lr_core.py imported the kit's PCell library, with
  FileNotFoundError for /tmp/SVaricap_code_pre.py, and the faults section failed; the other faults passed. In
  development runs of three layout builds at once, which are not kept, the same error came in 3 of 5 rounds.

Cause
  On import, sg13g2_pycell_lib writes each preprocessed module into the temporary folder under a fixed name,
  imports it and removes it. Two imports at once share the file, and the first to finish removes it under the
  other.

Fix
  layout/lr_core.py imports the library with the temporary folder set to a folder of its own, removed after the
  import. The library keeps that path only for its error messages. Six rounds of three builds at once then
  passed, and the drawn cells are the same as before by KLayout's layout comparison (development runs).
