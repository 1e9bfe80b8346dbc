../../../views/voltdom.tlef