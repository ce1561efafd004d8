#ifndef DROVER_BRINGUP_H
#define DROVER_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* provided by the platform: 32-bit access at a byte offset of the IP, and its reset */
uint32_t drover_read(uint32_t offset);
void drover_write(uint32_t offset, uint32_t value);
void drover_reset(int asserted);

enum drover_status {
    DROVER_OK = 0,
    DROVER_RESET_TIMEOUT,
    DROVER_ACK_TIMEOUT,
    DROVER_LOCK_TIMEOUT,
    DROVER_FROZEN_TIMEOUT,
    DROVER_FAILED,
    DROVER_AVERAGE_MISMATCH,
    DROVER_BAD_ARGUMENT
};

struct drover_config {
    int preload_enable;
    uint32_t preload;     /* binary {coarse, fine} */
    int average_128;
    int closed;           /* activate in closed loop, then open it after LOCK */
    uint32_t read_limit;  /* register reads allowed for each wait */
};

struct drover_setting {
    uint32_t code;
    uint32_t vernier;
    uint32_t status;
    uint32_t reads;       /* register reads in the last wait */
};

void drover_default_config(struct drover_config *config);
int drover_reset_ip(const struct drover_config *config);
int drover_activate(const struct drover_config *config);
int drover_wait_lock(const struct drover_config *config, struct drover_setting *setting);
int drover_open_loop(const struct drover_config *config);
int drover_wait_frozen(const struct drover_config *config, struct drover_setting *setting);
int drover_bringup(const struct drover_config *config, struct drover_setting *setting);
const char *drover_status_name(int status);

#ifdef __cplusplus
}
#endif

#endif
