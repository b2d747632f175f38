* ==============================================================================
* gmin.ctl   gmin of each attempt at a held operating point
* ==============================================================================
* The including loop counts its attempts in the vector attempt and gives up
* after the fourth. Each gmin changes the path of gmin stepping, not the
* solution.
if attempt = 1
  option gmin=1e-14
end
if attempt = 2
  option gmin=1e-13
end
if attempt = 3
  option gmin=1e-15
end
if attempt = 4
  option gmin=1e-12
end
