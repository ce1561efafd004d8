#include "bringup.h"

#include <stddef.h>

#include "drover_regs.h"

#define CTRL_OFFSET offsetof(drover_regs_t, ctrl)
#define PRELOAD_OFFSET offsetof(drover_regs_t, preload)
#define CODE_OFFSET offsetof(drover_regs_t, code)
#define AVERAGE_OFFSET offsetof(drover_regs_t, average)
#define STATUS_OFFSET offsetof(drover_regs_t, status)

#define FIELD(value, reg, field) (((value) & DROVER_REGS__##reg##__##field##_bm) >> DROVER_REGS__##reg##__##field##_bp)

static uint32_t mode_bits(const struct drover_config *config)
{
    uint32_t ctrl = 0;

    if (config->closed)
        ctrl |= DROVER_REGS__CTRL__CLOSED_bm;
    if (config->average_128)
        ctrl |= DROVER_REGS__CTRL__AVG128_bm;
    if (config->preload_enable)
        ctrl |= DROVER_REGS__CTRL__PRELOAD_EN_bm;
    return ctrl;
}

/* poll STATUS until every bit of mask is set; FAIL ends the wait early */
static int wait_status(const struct drover_config *config, uint32_t mask, int fail_counts,
                       struct drover_setting *setting, int timeout)
{
    uint32_t reads;
    uint32_t status = 0;

    for (reads = 1; reads <= config->read_limit; reads++) {
        status = drover_read(STATUS_OFFSET);
        if (fail_counts && (status & DROVER_REGS__STATUS__FAIL_bm)) {
            if (setting) {
                setting->status = status;
                setting->reads = reads;
            }
            return DROVER_FAILED;
        }
        if ((status & mask) == mask) {
            if (setting) {
                setting->status = status;
                setting->reads = reads;
            }
            return DROVER_OK;
        }
    }
    if (setting) {
        setting->status = status;
        setting->reads = config->read_limit;
    }
    return timeout;
}

void drover_default_config(struct drover_config *config)
{
    config->preload_enable = 0;
    config->preload = 0;
    config->average_128 = 0;
    config->closed = 1;
    config->read_limit = 4000;
}

int drover_reset_ip(const struct drover_config *config)
{
    drover_reset(1);
    drover_reset(0);
    return wait_status(config, DROVER_REGS__STATUS__ACK_bm, 0, NULL, DROVER_RESET_TIMEOUT);
}

/* ACTIVATE is ignored while ACK is low, so the previous command must have been taken */
int drover_activate(const struct drover_config *config)
{
    int status;

    if (config->preload > DROVER_REGS__PRELOAD__CODE_bm || config->read_limit == 0)
        return DROVER_BAD_ARGUMENT;
    status = wait_status(config, DROVER_REGS__STATUS__ACK_bm, 0, NULL, DROVER_ACK_TIMEOUT);
    if (status != DROVER_OK)
        return status;
    if (config->preload_enable)
        drover_write(PRELOAD_OFFSET, config->preload);
    drover_write(CTRL_OFFSET, mode_bits(config) | DROVER_REGS__CTRL__ACTIVATE_bm);

    /* ACK falls on the write and rises once the loop has taken the command */
    return wait_status(config, DROVER_REGS__STATUS__ACK_bm, 0, NULL, DROVER_ACK_TIMEOUT);
}

int drover_wait_lock(const struct drover_config *config, struct drover_setting *setting)
{
    return wait_status(config, DROVER_REGS__STATUS__LOCK_bm, 1, setting, DROVER_LOCK_TIMEOUT);
}

/* the loop freezes at its next vernier result once CLOSED is clear */
int drover_open_loop(const struct drover_config *config)
{
    drover_write(CTRL_OFFSET, mode_bits(config) & ~(uint32_t)DROVER_REGS__CTRL__CLOSED_bm);
    return DROVER_OK;
}

int drover_wait_frozen(const struct drover_config *config, struct drover_setting *setting)
{
    uint32_t average;
    uint32_t code;
    int status;

    status = wait_status(config, DROVER_REGS__STATUS__FROZEN_bm, 1, setting, DROVER_FROZEN_TIMEOUT);
    if (status != DROVER_OK)
        return status;

    average = drover_read(AVERAGE_OFFSET);
    code = drover_read(CODE_OFFSET);
    setting->code = FIELD(average, AVERAGE, CODE);
    setting->vernier = FIELD(average, AVERAGE, VERNIER);
    if (FIELD(code, CODE, CODE) != setting->code || FIELD(code, CODE, VERNIER) != setting->vernier)
        return DROVER_AVERAGE_MISMATCH;
    return DROVER_OK;
}

int drover_bringup(const struct drover_config *config, struct drover_setting *setting)
{
    int status;

    setting->code = 0;
    setting->vernier = 0;
    setting->status = 0;
    setting->reads = 0;

    status = drover_reset_ip(config);
    if (status != DROVER_OK)
        return status;

    status = drover_activate(config);
    if (status != DROVER_OK)
        return status;

    status = drover_wait_lock(config, setting);
    if (status != DROVER_OK)
        return status;

    status = drover_open_loop(config);
    if (status != DROVER_OK)
        return status;

    return drover_wait_frozen(config, setting);
}

const char *drover_status_name(int status)
{
    switch (status) {
    case DROVER_OK: return "ok";
    case DROVER_RESET_TIMEOUT: return "no ACK after reset";
    case DROVER_ACK_TIMEOUT: return "no ACK after ACTIVATE";
    case DROVER_LOCK_TIMEOUT: return "no LOCK";
    case DROVER_FROZEN_TIMEOUT: return "no FROZEN";
    case DROVER_FAILED: return "FAIL set";
    case DROVER_AVERAGE_MISMATCH: return "AVERAGE differs from CODE after the freeze";
    case DROVER_BAD_ARGUMENT: return "bad argument";
    default: return "unknown";
    }
}
