# one thread outside detailed routing, because a second one cost global routing 458 CPU s
# against 280 on one thread and did not shorten it
set_thread_count 1
