* ==============================================================================
* gmin.ctl   gmin of each attempt at a held operating point
* ==============================================================================
* The including loop counts its attempts in the vector attempt and gives up
* after attempt_limit of them. Each gmin changes the path of gmin stepping,
* not the solution. A retry starts from the reset circuit and its nodesets,
* because a failed attempt can leave not-a-number node voltages that every
* later attempt starts from. The reset undoes any alter, so the including
* loop sets its sources after this file.
let attempt_limit = 6
if attempt > 1
  reset
end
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
if attempt = 5
  option gmin=3e-14
end
if attempt = 6
  option gmin=1e-16
end
