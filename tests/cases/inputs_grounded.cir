* range tied to ground by an ideal source, so that its capacitance runs cannot move it
vgrounded range 0 0
