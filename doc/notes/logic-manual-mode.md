# Logic: manual mode waited for the preset

In the register case, manual mode with CTRL.PRESET low still held the preset high. The sequencer only
left PRESET when its 3 us timer ran out, and then went to MANUAL. Manual mode is meant for bring-up with
the preset and pump enable under host control, so the wait hid the host's setting for up to 3 us after
every write of CTRL.START.

PRESET now goes to MANUAL on the first cycle that CTRL.MANUAL is set. A missing reference no longer sends
MANUAL back to PRESET either, because that would loop between the two states. The flag is still cleared
there, and it forces the preset on its own.
